laishape power-up: supply ramp from 0 V with the logic in reset, then calibration after power-up and after a second reset
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice

.param trelease=5.5m treset={trelease+3u} tpulse=20n tstop={treset+tpulse+3u}
.csparam trelease={trelease}
.csparam treset={treset}
.csparam tpulse={tpulse}
.csparam tstop={tstop}

* 1 us supply and reference ramps
vsupplya supplya 0 pwl(0 0 1u {vdd})
vsupplyd supplyd 0 pwl(0 0 1u {vdd})
vsupplyr supplyr 0 pwl(0 0 1u {vdd})
vground ground 0 0
iref supplya iref pwl(0 0 1u 10u)
.include fixture.spice

* 200 MHz clock from 20 cycles before the first release, 100 ps edges through 50 ohm
vclock clocks 0 pulse(0 {vdd} {trelease-100n} 100p 100p 2.4n 5n)
rclock clocks clk 50

* reset low, with one edge once the supply is up so the logic takes its reset state,
* released at trelease, then low again for four cycles from treset
vreset resets 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.6u {vdd} 1.6001u 0
+ {trelease} 0 {trelease+100p} {vdd} {treset} {vdd} {treset+100p} 0 {treset+tpulse} 0 {treset+tpulse+100p} {vdd})
rreset resets rst_n 50
vinject injects 0 0
rinject injects inj 50
.include channel_pins.spice

.control
save v(supplya) v(hg) v(xchannel.xfrontend.vref) v(rst_n) v(cal_done) v(cal_fault) v(code0) v(code1) v(code2) v(code3)
* 100 ns steps bound the ramp near 10^5 points, and the clock edges force fine steps once it runs
tran 100n $&tstop 0 100n uic

* settling against vref before the first release
let settle_signal = v(hg)
let settle_reference = v(xchannel.xfrontend.vref)
let settle_until = trelease
.include settle.control
echo "settle_ms = $&settle_ms"

* calibration after power-up
meas tran supply_level find v(supplya) at=$&trelease
let half = supply_level / 2
let done_from = trelease - 50e-9
meas tran trelease_first when v(rst_n)=half rise=1 from=$&done_from
meas tran tdone_first when v(cal_done)=half rise=1 from=$&done_from
let powerup_done_us = (tdone_first - trelease_first) * 1e6
let code_at = trelease + 2.8e-6
.include read_code.control
let powerup_code = code
let powerup_fault = fault

* calibration after the second reset
let done_from = treset + tpulse / 2
meas tran trelease_second when v(rst_n)=half rise=1 from=$&done_from
meas tran tdone_second when v(cal_done)=half rise=1 from=$&done_from
let reset_done_us = (tdone_second - trelease_second) * 1e6
let code_at = treset + tpulse + 2.8e-6
.include read_code.control
let reset_code = code
let reset_fault = fault

let code_difference = abs(powerup_code - reset_code)
echo "powerup_code = $&powerup_code"
echo "powerup_fault = $&powerup_fault"
echo "powerup_done_us = $&powerup_done_us"
echo "reset_code = $&reset_code"
echo "reset_fault = $&reset_fault"
echo "reset_done_us = $&reset_done_us"
echo "code_difference = $&code_difference"
.endc
