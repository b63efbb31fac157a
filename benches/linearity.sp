laishape linearity: calibration, then 10 to 60 fC and 100 to 300 fC pulses 1 us apart
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice
.include fixture.spice
.include supplies.spice

* inject_cap, the injection capacitor at this corner, is set from a front-end run before this one
.param trelease=0.3u
.csparam inject_cap={inject_cap}

vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50

* a staircase on the injection capacitor, each step adding the next charge: 10, 20, 30, 40, 50, 60, 100, 200, 300 fC
vinject injects 0 pwl(0 0
+ 3u 0 3.001u {10f/inject_cap}  4u {10f/inject_cap} 4.001u {30f/inject_cap}
+ 5u {30f/inject_cap} 5.001u {60f/inject_cap}  6u {60f/inject_cap} 6.001u {100f/inject_cap}
+ 7u {100f/inject_cap} 7.001u {150f/inject_cap}  8u {150f/inject_cap} 8.001u {210f/inject_cap}
+ 9u {210f/inject_cap} 9.001u {310f/inject_cap}  10u {310f/inject_cap} 10.001u {510f/inject_cap}
+ 11u {510f/inject_cap} 11.001u {810f/inject_cap})
rinject injects inj 50

.include channel_pins.spice

.control
save v(supplya) v(hg) v(lg) v(inj) v(in) i(vinject)
tran 100p 12u 0 200p

* one pulse a microsecond from 3 us: charge through the injection capacitor, then both outputs over their levels
let charge = vector(10)
let source_charge = vector(10)
let hgamp = vector(10)
let lgamp = vector(10)
let charge_settle = 0.7u
let charge_window = 0.2u
let k = 1
while k < 10
  let pulse_at = 2e-6 + k * 1e-6
  .include charge.control
  .include peaking.control
  let charge[k] = pulse_charge_fc
  let source_charge[k] = pulse_source_charge_fc
  let hgamp[k] = hg_peak_mv
  let lgamp[k] = lg_peak_mv
  let k = k + 1
end
print charge source_charge hgamp lgamp
let source_charge_fc = source_charge[3]
echo "source_charge_fc = $&source_charge_fc"

* high gain: 0 to 60 fC, the first seven points
let q = charge[0,6]
let a = hgamp[0,6]
.include inl.control
let hg_inl_pct = inl_pct
echo "hg_inl_pct = $&hg_inl_pct"

* low gain: 0 to 300 fC, every point
let q = charge
let a = lgamp
.include inl.control
let lg_inl_pct = inl_pct
echo "lg_inl_pct = $&lg_inl_pct"
.endc
