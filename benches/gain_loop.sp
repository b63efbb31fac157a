laishape gain loop: tian probe between the gain-stage output and its divider
.include ../circuits/shaper.spice
.include ../circuits/gain.spice

vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* preamplifier with the 5 pF detector and 1 nA of leakage, injection idle
xpreamp in inj pre pre 0 vdda vdda 0 vdda 0 0 vdda vbn vbnc vbp vbpc vin_ref vdda 0 preamp
cdetector in vin_ref 5p
ileak vin_ref in 1n
vinject injects 0 0
rinject injects inj 50
cwpre pre 0 40f

* non-inverting input, trimmed below so that lg sits at vref
vplus plus 0 0.8
xrplus plus vplus 0 sky130_fd_pr__res_high_po W=1 L=11.3
cwplus vplus 0 20f

* code 6
xshaper pre vplus lg lg vrefbuf 0 vdda vdda 0 vdda 0 0 vdda vbn vbp vdda 0 shaper

* low-gain output and its pin
clg lg 0 1p
cwlg lg 0 40f

xgain lg loop_x loop_y vref vrefbuf vbn vbp vdda 0 gain
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0

* high-gain output loads
chg loop_x 0 1p
cwhg loop_x 0 60f
* comparator, sampling
vsample sample 0 {vdd}
vsampleb sampleb 0 0
xcomparator loop_x 0 vthstep sample sampleb comp vbn vbp vdda 0 comparator
ccomp comp 0 5f
xblh loop_x vref hold vbn vbp vdda 0 blh
cwhold hold 0 20f

.control
save lg loop_x vref plus vloop#branch
op
repeat 4
  let plus_next = v(plus) + (v(vref) - v(lg)) / 2.125
  alter vplus dc = plus_next
  op
end

ac dec 40 10k 3g
set loop_first = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 10k 3g
.include loop_gain.control
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
let gain_error_pct = 100 / loop_mag[0]
echo "gain_error_pct = $&gain_error_pct"
.endc
