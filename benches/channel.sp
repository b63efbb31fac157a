laishape channel: calibration after reset release, then 30 fC and 300 fC pulses
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice
.include fixture.spice
.include supplies.spice

.param trelease=0.5u tsmall=3.5u tlarge=4.5u vsmall=0.1373 vlarge=1.373

* 200 MHz clock and reset, 100 ps edges through 50 ohm
vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
* a short reset pulse first, so the logic leaves time zero in a known state
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50

* test charge: 137.3 mV then 1.373 V more on the injection capacitor, about 219 fF as drawn (30 and 300 fC), 1 ns edges
vinject injects 0 pwl(0 0 {tsmall} 0 {tsmall+1n} {vsmall} {tlarge} {vsmall} {tlarge+1n} {vsmall+vlarge})
rinject injects inj 50

.include channel_pins.spice

.control
save v(supplya) v(hg) v(lg) v(inj) v(rst_n) v(cal_done) v(cal_fault) v(code0) v(code1) v(code2) v(code3) i(vsupplya) i(vsupplyd) i(vsupplyr) i(vinject)
tran 50p 6.1u 0 100p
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

* test charge from the injection source current
meas tran qsmall integ i(vinject) from=3.49u to=4.0u
let charge_fc = -qsmall * 1e15
echo "charge_fc = $&charge_fc"

* 30 fC pulse
meas tran hgbase avg v(hg) from=3.4u to=3.499u
meas tran lgbase avg v(lg) from=3.4u to=3.499u
meas tran tinject when v(inj)=0.0686 rise=1 from=3.49u
meas tran hgpeak max v(hg) from=3.5u to=4.0u
meas tran lgpeak max v(lg) from=3.5u to=4.0u
meas tran thgpeak max_at v(hg) from=3.5u to=4.0u
let peaking_ns = (thgpeak - tinject) * 1e9
let hg_gain_mv_fc = (hgpeak - hgbase) * 1e3 / charge_fc
let lg_gain_mv_fc = (lgpeak - lgbase) * 1e3 / charge_fc
echo "peaking_ns = $&peaking_ns"
echo "hg_gain_mv_fc = $&hg_gain_mv_fc"
echo "lg_gain_mv_fc = $&lg_gain_mv_fc"

* supply power after calibration, before the pulses
meas tran ianalog avg i(vsupplya) from=3.1u to=3.49u
meas tran idigital avg i(vsupplyd) from=3.1u to=3.49u
meas tran iinput avg i(vsupplyr) from=3.1u to=3.49u
let power_mw = -(ianalog + idigital + iinput) * v(supplya)[0] * 1e3
echo "power_mw = $&power_mw"

* baseline shifts over the calibration and after the 300 fC overload, as magnitudes
meas tran hgbefore avg v(hg) from=0.4u to=0.499u
meas tran hgafter avg v(hg) from=5.9u to=6.1u
let cal_shift_mv = abs(hgbase - hgbefore) * 1e3
let overload_shift_mv = abs(hgafter - hgbase) * 1e3
echo "cal_shift_mv = $&cal_shift_mv"
echo "overload_shift_mv = $&overload_shift_mv"
.endc
