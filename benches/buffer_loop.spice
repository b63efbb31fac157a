* vref buffer in the gain stage with its loop opened at the buffer's inverting input, at codes 1, 6 and 14
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* code lines, set for each code below
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbitb0 bitb0 0 {vdd}
vbitb1 bitb1 0 {vdd}
vbitb2 bitb2 0 {vdd}
vbitb3 bitb3 0 {vdd}

* preamplifier with the 5 pF detector and 1 nA of leakage, injection idle
xpreamp in inj pre pre bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbnc vbp vbpc vin_ref vdda 0 preamp
cdetector in vin_ref 5p
ileak vin_ref in 1n
vinject injects 0 0
rinject injects inj 50
cwpre pre 0 40f

* non-inverting input, trimmed below so that lg sits at vref
vplus plus 0 0.8
xrplus plus vplus 0 sky130_fd_pr__res_high_po W=1 L=11.3
cwplus vplus 0 20f

* the shaper's open bridging units rest on vrefbuf, so the buffer's load follows the code
xshaper pre vplus lg lg loop_x bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbp vdda 0 shaper
clg lg 0 1p
cwlg lg 0 40f

* tian probe between the buffer's output, which keeps every load, and its inverting input
xgain lg hg hg vref loop_x loop_y vbn vbp vdda 0 gain_opened
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0
cwref vref 0 60f
cwrefbuf loop_x 0 40f

* high-gain output loads
chg hg 0 1p
cwhg hg 0 60f
* comparator, sampling
vsample sample 0 {vdd}
vsampleb sampleb 0 0
xcomparator hg 0 vthstep sample sampleb comp vbn vbp vdda 0 comparator
ccomp comp 0 5f
xblh hg vref hold vbn vbp vdda 0 blh
cwhold hold 0 20f

.control
save supplya lg loop_x vref plus vloop#branch
op
repeat 4
  let plus_next = v(plus) + (v(vref) - v(lg)) / 2.125
  alter vplus dc = plus_next
  op
end

* at the lowest and highest codes that the calibration reaches and at the middle one, the worst printed last
* each analysis makes a new plot, so the state between codes is kept in shell variables
let supply = v(supplya)
set code_high = "$&supply"
set pm_list = ( )
foreach code 1 6 14
.include code_lines.control
  ac dec 40 10k 3g
  set loop_first = $curplot
  alter vloop acmag=0
  alter iloop acmag=1
  ac dec 40 10k 3g
.include loop_gain.control
  echo "pm_code{$code}_deg = $&pm_deg"
  echo "fc_code{$code}_mhz = $&fc_mhz"
  set pm_list = ( $pm_list $&pm_deg )
  alter vloop acmag=1
  alter iloop acmag=0
end
compose pm_codes values $pm_list
let pm_deg = vecmin(pm_codes)
echo "pm_deg = $&pm_deg"
.endc
