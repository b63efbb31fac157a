* baseline holder in its loop through the shaper and the gain stage at code 8, the shaper driven at the preamplifier's level
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* shaper input at the preamplifier's output level
vpre source 0 {preamp_base}
rpre source pre 100
cwpre pre 0 40f

* code 8
vbit3 bit3 0 {vdd}
vbitb0 bitb0 0 {vdd}
vbitb1 bitb1 0 {vdd}
vbitb2 bitb2 0 {vdd}
xshaper pre vplus lg lg vrefbuf 0 0 0 bit3 bitb0 bitb1 bitb2 0 vbn vbp vdda 0 shaper
xgain lg hg hg vref vrefbuf vbn vbp vdda 0 gain
clg lg 0 1p
cwlg lg 0 40f
chg hg 0 1p
cwhg hg 0 60f
cwref vref 0 60f
cwrefbuf vrefbuf 0 40f

* the holder's input steps 0.3 V each way from hg for 20 us, and its responses are taken against its own input
vsense sense hg dc 0 ac 1 pwl(0 0 1u 0 1.01u 0.3 21u 0.3 21.01u 0 31u 0 31.01u -0.3 51u -0.3)
xblh sense vref vplus vbn vbp vdda 0 blh
cwvplus vplus 0 20f

.control
save sense vplus xblh.amp
set wr_singlescale
op
ac dec 10 10 1meg
let amp_gain = v(xblh.amp) / v(sense)
let out_gain = v(vplus) / v(sense)
wrdata blh.txt amp_gain out_gain

* integrator slope over the second 10 us of a step of 0.3 V each way
* the holder's input filter takes about 2 us to pass the step, so the first 10 us are left out
tran 10n 51u 0 10n
meas tran fall_start find v(xblh.amp) at=11u
meas tran fall_end find v(xblh.amp) at=21u
meas tran rise_start find v(xblh.amp) at=41u
meas tran rise_end find v(xblh.amp) at=51u
let blh_fall_limit = (fall_start - fall_end) / 10e-6
let blh_rise_limit = (rise_end - rise_start) / 10e-6
echo "blh_fall_limit = $&blh_fall_limit"
echo "blh_rise_limit = $&blh_rise_limit"
.endc
