laishape plots: peaking time of the front end at each code, 30 fC
.include ../../circuits/shaper.spice
.include ../../circuits/gain.spice
.include ../../circuits/frontend.spice
.include ../../benches/fixture.spice
.include ../../benches/supplies.spice

.param bit0=0 bit1=0 bit2=0 bit3=0

* the code held by its bits, the calibration inputs idle
vbit0 nbit0 0 {vdd*bit0}
vbit1 nbit1 0 {vdd*bit1}
vbit2 nbit2 0 {vdd*bit2}
vbit3 nbit3 0 {vdd*bit3}
vidle idle 0 0
vinject injects 0 pwl(0 0 0.3u 0 0.301u 0.1373)
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp 0 5f

.control
save v(hg) v(inj)
let peaking = vector(16)
let code = 0
while code < 16
  let level0 = code % 2
  let level1 = floor(code / 2) % 2
  let level2 = floor(code / 4) % 2
  let level3 = floor(code / 8) % 2
  alterparam bit0 = $&level0
  alterparam bit1 = $&level1
  alterparam bit2 = $&level2
  alterparam bit3 = $&level3
  reset
  tran 100p 0.7u 0 200p
  meas tran tinject when v(inj)=0.0686 rise=1
  meas tran thgpeak max_at v(hg) from=0.3u to=0.7u
  let const.peaking[const.code] = (thgpeak - tinject) * 1e9
  destroy
  let code = code + 1
end
print peaking

setplot new
let code = vector(16)
let peaking_ns = const.peaking
setscale code
set wr_singlescale
set wr_vecnames
wrdata code_sweep.dat peaking_ns
.endc
