laishape linearity: calibration, then 10 to 60 fC and 100 to 300 fC pulses 1 us apart
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice
.include fixture.spice
.include supplies.spice

.param trelease=0.3u

vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50

* a staircase of steps on the injection capacitor (about 219 fF as drawn), each adding the next charge (10 fC per 45.7 mV)
vinject injects 0 pwl(0 0
+ 3u 0 3.001u 0.0457  4u 0.0457 4.001u 0.1372  5u 0.1372 5.001u 0.2745
+ 6u 0.2745 6.001u 0.4575  7u 0.4575 7.001u 0.6862  8u 0.6862 8.001u 0.9607
+ 9u 0.9607 9.001u 1.4181  10u 1.4181 10.001u 2.333  11u 2.333 11.001u 3.7054)
rinject injects inj 50

.include channel_pins.spice

.control
save v(supplya) v(hg) v(lg) i(vinject)
tran 100p 11.8u 0 200p

* one pulse a microsecond from 3 us: charge, then both outputs over their baselines
let charge = vector(10)
let hgamp = vector(10)
let lgamp = vector(10)
let charge[0] = 0
let hgamp[0] = 0
let lgamp[0] = 0
let k = 1
while k < 10
  let tstep = 2e-6 + k * 1e-6
  let tbase = tstep - 60e-9
  let tbegin = tstep - 10e-9
  let tend = tstep + 600e-9
  meas tran qk integ i(vinject) from=$&tbegin to=$&tend
  meas tran hgb avg v(hg) from=$&tbase to=$&tbegin
  meas tran lgb avg v(lg) from=$&tbase to=$&tbegin
  meas tran hgp max v(hg) from=$&tstep to=$&tend
  meas tran lgp max v(lg) from=$&tstep to=$&tend
  let charge[k] = -qk * 1e15
  let hgamp[k] = hgp - hgb
  let lgamp[k] = lgp - lgb
  let k = k + 1
end
print charge hgamp lgamp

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
