* comparator sampling, with its follower loop opened between the top switch and the sampled node ref
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias
cwstep vthstep 0 20f

* preamplifier with the 5 pF detector and 1 nA of leakage, injection idle, code 6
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

xshaper pre vplus lg lg vrefbuf 0 vdda vdda 0 vdda 0 0 vdda vbn vbp vdda 0 shaper
clg lg 0 1p
cwlg lg 0 40f
xgain lg hg hg vref vrefbuf vbn vbp vdda 0 gain

* high-gain output loads
chg hg 0 1p
cwhg hg 0 60f
xblh hg vref hold vbn vbp vdda 0 blh
cwhold hold 0 20f

* tian probe between the top switch, the amplifier side, and ref with the sampling capacitor and the input gate
vsample sample 0 {vdd}
vsampleb sampleb 0 0
xcomparator hg 0 vthstep sample sampleb comp vbn vbp vdda 0 loop_x loop_y comparator_opened
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0
ccomp comp 0 5f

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
.endc
