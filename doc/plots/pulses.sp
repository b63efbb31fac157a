laishape plots: calibration after reset release, then a 30 fC pulse
.include ../../circuits/shaper.spice
.include ../../circuits/gain.spice
.include ../../circuits/frontend.spice
.include ../../circuits/cal_ctrl.spice
.include ../../circuits/channel.spice
.include ../../benches/fixture.spice
.include ../../benches/supplies.spice

* the channel bench's stimulus, stopped after the 30 fC pulse
.param trelease=0.5u tpulse=3.2u vpulse=0.1373

vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50
vinject injects 0 pwl(0 0 {tpulse} 0 {tpulse+1n} {vpulse})
rinject injects inj 50

.include ../../benches/channel_pins.spice

.control
save v(supplya) v(hg) v(lg) v(inj) v(rst_n) v(cal_done) v(cal_fault) v(code0) v(code1) v(code2) v(code3)
+ v(xchannel.comp) v(xchannel.cal_en_d) v(xchannel.sample_d) i(vinject)
tran 50p 3.7u 0 100p
let half = v(supplya)[0] / 2

* code, status and the channel bench's figures
let code_at = 3.1u
.include ../../benches/read_code.control
let calibrated = done * (1 - fault)
echo "code = $&code"
echo "calibrated = $&calibrated"

meas tran trel when v(rst_n)=half rise=1
meas tran tdone when v(cal_done)=half rise=1
meas tran qpulse integ i(vinject) from=3.19u to=3.7u
meas tran hgbase avg v(hg) from=3.1u to=3.199u
meas tran lgbase avg v(lg) from=3.1u to=3.199u
meas tran tinject when v(inj)=0.0686 rise=1 from=3.19u
meas tran hgpeak max v(hg) from=3.2u to=3.7u
meas tran lgpeak max v(lg) from=3.2u to=3.7u
meas tran thgpeak max_at v(hg) from=3.2u to=3.7u
let cal_done_us = (tdone - trel) * 1e6
let charge_fc = -qpulse * 1e15
let peaking_ns = (thgpeak - tinject) * 1e9
let hg_gain_mv_fc = (hgpeak - hgbase) * 1e3 / charge_fc
let lg_gain_mv_fc = (lgpeak - lgbase) * 1e3 / charge_fc
echo "cal_done_us = $&cal_done_us"
echo "charge_fc = $&charge_fc"
echo "peaking_ns = $&peaking_ns"
echo "hg_gain_mv_fc = $&hg_gain_mv_fc"
echo "lg_gain_mv_fc = $&lg_gain_mv_fc"

* calibration from reset release, times in us
let code_trace = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half)
let comp_trace = v(xchannel.comp) gt half
let cal_en_trace = v(xchannel.cal_en_d) gt half
let sample_trace = v(xchannel.sample_d) gt half
let cal_done_trace = v(cal_done) gt half
let hg_trace = v(hg)
let time_us = (time - trel) * 1e6
setscale time_us
set wr_singlescale
set wr_vecnames
wrdata calibration.dat hg_trace comp_trace cal_en_trace sample_trace code_trace cal_done_trace

* pulse over its baseline, in mV
let hg_mv = (v(hg) - hgbase) * 1e3
let lg_mv = (v(lg) - lgbase) * 1e3
let time_ns = (time - tinject) * 1e9
setscale time_ns
wrdata pulse.dat hg_mv lg_mv
.endc
