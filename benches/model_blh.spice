* baseline holder alone, its dc loop closed through the shaper and gain stage's gain of (1 + K) 5.3
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* the loop is closed for dc only, through a 1e9 s low-pass, so the ac and transient runs see it open
bloop closed 0 v = min(max(v(vref) + {loop_gain} * (v(slow) - {vplus_base}), 0), {vdd})
rslow out slow 1g
cslow slow 0 1
vsense sense closed dc 0 ac 1 pwl(0 0 1u 0 1.001u 0.3 3u 0.3 3.001u 0 5u 0 5.001u -0.3 7u -0.3)
cwhg sense 0 60f

xblh sense vref out vbn vbp vdda 0 blh
cwvplus out 0 20f
.nodeset v(sense)={vref_level} v(slow)={vplus_base} v(out)={vplus_base}

.control
save out xblh.amp
set wr_singlescale
op
ac dec 10 10 1meg
wrdata blh.txt v(xblh.amp) v(out)

* integrator slope a microsecond into a step of 0.3 V each way
tran 2n 7u 0 2n
meas tran fall_start find v(xblh.amp) at=1.1u
meas tran fall_end find v(xblh.amp) at=2.1u
meas tran rise_start find v(xblh.amp) at=5.1u
meas tran rise_end find v(xblh.amp) at=6.1u
let blh_fall_limit = (fall_start - fall_end) / 1e-6
let blh_rise_limit = (rise_end - rise_start) / 1e-6
echo "blh_fall_limit = $&blh_fall_limit"
echo "blh_rise_limit = $&blh_rise_limit"
.endc
