laishape preamplifier loop: tian probe between the preamplifier output and its feedback network, at codes 1, 6 and 14
.include ../circuits/shaper.spice

vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* detector, 5 pF with 1 nA of leakage into the input
cdetector in vin_ref 5p
ileak vin_ref in 1n
cwin in 0 150f

* injection idle
vinject injects 0 0
rinject injects inj 50

* code lines, set for each code below
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbitb0 bitb0 0 {vdd}
vbitb1 bitb1 0 {vdd}
vbitb2 bitb2 0 {vdd}
vbitb3 bitb3 0 {vdd}

xpreamp in inj loop_x loop_y bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbnc vbp vbpc vin_ref vdda 0 preamp
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0
cwpre loop_x 0 40f

* shaper at the same code as the load
* the baseline holder is not in this bench, so vplus comes from a bench source
* set below to (vref + 1.25 pre) / 2.25, the level that puts lg on vref
vplus plus 0 0.8
xrplus plus vplus 0 sky130_fd_pr__res_high_po W=1 L=11.3
cwplus vplus 0 20f
xshaper loop_x vplus lg lg vref bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbp vdda 0 shaper
clg lg 0 1p
cwlg lg 0 40f

.control
save supplya loop_x vref lg vloop#branch
op
repeat 3
  let plus_next = (v(vref) + 1.25 * v(loop_x)) / 2.25
  alter vplus dc = plus_next
  op
end
let pre_v = v(loop_x)
echo "pre_v = $&pre_v"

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
