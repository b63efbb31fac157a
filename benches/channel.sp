laishape channel: calibration after reset release, then square test pulses of 30 fC and 300 fC, each returning after 2 us
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice
.include fixture.spice
.include supplies.spice

* inject_cap, the injection capacitor at this corner, is set from a front-end run before this one
.param trelease=0.5u tsmall=3.5u tlarge=7.6u width=2u tstop={tlarge+2*width+100n}
.param vsmall={30f/inject_cap} vlarge={300f/inject_cap}
.csparam tsmall={tsmall}
.csparam tlarge={tlarge}
.csparam width={width}
.csparam tstop={tstop}
.csparam inject_cap={inject_cap}

* 200 MHz clock and reset, 100 ps edges through 50 ohm
vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
* a short reset pulse first, so the logic leaves time zero in a known state
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50

* test pulses on the injection capacitor, 1 ns edges
vinject injects 0 pwl(0 0 {tsmall} 0 {tsmall+1n} {vsmall} {tsmall+width} {vsmall} {tsmall+width+1n} 0
+ {tlarge} 0 {tlarge+1n} {vlarge} {tlarge+width} {vlarge} {tlarge+width+1n} 0)
rinject injects inj 50

.include channel_pins.spice

* at the default reltol of 1e-3 hg's baseline wanders by about 0.5 mV, half of what the return-edge rows allow
.options reltol=2e-4
.control
save v(supplya) v(supplyd) v(supplyr) v(hg) v(lg) v(inj) v(in) v(rst_n) v(cal_done) v(cal_fault)
+ v(code0) v(code1) v(code2) v(code3) i(vsupplya) i(vsupplyd) i(vsupplyr) i(vinject) v(vdda) v(vss)
+ v(xchannel.xfrontend.pre) v(xchannel.xfrontend.xpreamp.t8) v(xchannel.xfrontend.xpreamp.t4)
+ v(xchannel.xfrontend.xpreamp.t2) v(xchannel.xfrontend.xpreamp.t1)
tran 50p $&tstop 0 250p
let half = v(supplya)[0] / 2

* calibration time from reset release
meas tran trel when v(rst_n)=half rise=1
meas tran tdone when v(cal_done)=half rise=1
let cal_done_us = (tdone - trel) * 1e6
echo "cal_done_us = $&cal_done_us"

* final code and status
let code_at = 3.4u
.include read_code.control
echo "code = $&code"
echo "fault = $&fault"

* 30 fC pulse: charge through the injection capacitor and from the source, then peaking and gains
let pulse_at = tsmall
let charge_settle = 1u
let charge_window = 0.8u
.include charge.control
let charge_fc = pulse_charge_fc
let source_charge_fc = pulse_source_charge_fc
.include peaking.control
let hg_gain_mv_fc = hg_peak_mv / charge_fc
let lg_gain_mv_fc = lg_peak_mv / charge_fc
echo "charge_fc = $&charge_fc"
echo "source_charge_fc = $&source_charge_fc"
echo "peaking_ns = $&peaking_ns"
echo "hg_gain_mv_fc = $&hg_gain_mv_fc"
echo "lg_gain_mv_fc = $&lg_gain_mv_fc"

* 300 fC pulse
let pulse_at = tlarge
.include charge.control
let large_charge_fc = pulse_charge_fc
echo "large_charge_fc = $&large_charge_fc"

* supply power after calibration, before the pulses
let power_from = 3.1u
let power_to = 3.49u
.include power.control
echo "power_mw = $&power_mw"

* hg baseline over the calibration
let level_from = 0.4u
let level_to = 0.499u
let shift_from = tsmall - 100n
let shift_to = tsmall - 1n
.include baseline_shift.control
let cal_shift_mv = shift_mv
echo "cal_shift_mv = $&cal_shift_mv"

* hg baseline 2 us after each return edge, and just before the 300 fC pulse returns, each against its level before that pulse
let level_from = tsmall - 100n
let level_to = tsmall - 1n
let shift_from = tsmall + width + 1.95u
let shift_to = tsmall + width + 2.05u
.include baseline_shift.control
let return_small_mv = shift_mv
let level_from = tlarge - 100n
let level_to = tlarge - 1n
let shift_from = tlarge + width - 150n
let shift_to = tlarge + width - 50n
.include baseline_shift.control
let overload_shift_mv = shift_mv
let shift_from = tlarge + 2 * width - 50n
let shift_to = tlarge + 2 * width + 50n
.include baseline_shift.control
let return_large_mv = shift_mv
echo "overload_shift_mv = $&overload_shift_mv"
echo "return_small_mv = $&return_small_mv"
echo "return_large_mv = $&return_large_mv"

* trim switch junctions over the 300 fC pulse and its return: wells on vdda, bodies on vss, fb on pre
let junction_t8 = v(xchannel.xfrontend.xpreamp.t8)
let junction_t4 = v(xchannel.xfrontend.xpreamp.t4)
let junction_t2 = v(xchannel.xfrontend.xpreamp.t2)
let junction_t1 = v(xchannel.xfrontend.xpreamp.t1)
let junction_fb = v(xchannel.xfrontend.pre)
let junction_well = v(vdda)
let junction_body = v(vss)
let junction_from = tlarge - 10n
let junction_to = tlarge + 2 * width + 50n
.include junction.control
echo "junction_forward_v = $&junction_forward_v"
.endc
