* front end at the calibrated code: 10 to 60 fC steps 1 us apart, then .noise at the high-gain output
* the deck builder reads every include below from benches/
vbit0 nbit0 0 {vdd*bit0}
vbit1 nbit1 0 {vdd*bit1}
vbit2 nbit2 0 {vdd*bit2}
vbit3 nbit3 0 {vdd*bit3}
vidle idle 0 0
* shot noise of the 1 nA leakage, 2qI, as the thermal noise of 2kT/qI held at 27 C and blocked for dc
rshot in shot 51.7meg temp=27
cshot shot vin_ref 1u
* each step adds 10 fC more than the one before, 45.7 mV per 10 fC on the injection capacitor
vinject injects 0 dc 0 ac 1 pwl(0 0
+ 0.3u 0 0.301u 0.0457  1.3u 0.0457 1.301u 0.1372  2.3u 0.1372 2.301u 0.2745
+ 3.3u 0.2745 3.301u 0.4575  4.3u 0.4575 4.301u 0.6862  5.3u 0.6862 5.301u 0.9607)
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp 0 5f
.options sparse

.control
save v(hg) i(vinject)
tran 100p 5.9u 0 200p

* amplitude of each step over the baseline just before it
let charge = vector(7)
let hgamp = vector(7)
let charge[0] = 0
let hgamp[0] = 0
let k = 1
while k < 7
  let tstep = k * 1e-6 - 0.7e-6
  let tbase = tstep - 60e-9
  let tbegin = tstep - 10e-9
  let tend = tstep + 600e-9
  meas tran qk integ i(vinject) from=$&tbegin to=$&tend
  meas tran hgb avg v(hg) from=$&tbase to=$&tbegin
  meas tran hgp max v(hg) from=$&tstep to=$&tend
  let charge[k] = -qk * 1e15
  let hgamp[k] = hgp - hgb
  let k = k + 1
end
print charge hgamp

let q = charge
let a = hgamp
.include inl.control
.include ../doc/plots/inl_points.control
let hg_inl_pct = inl_pct
echo "hg_inl_pct = $&hg_inl_pct"
let fit_points = fit_slope * q + fit_offset

setplot new
let charge_fc = tran1.charge
let hg_mv = tran1.a * 1e3
let fit_mv = tran1.fit_points * 1e3
let inl_pct = tran1.inl_points
setscale charge_fc
set wr_singlescale
set wr_vecnames
wrdata hg_linearity.dat hg_mv fit_mv inl_pct

* output noise from 1 kHz, at the operating point
save all
noise v(hg) vinject dec 20 1k 1g
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
setplot noise1
let density_nv = onoise_spectrum * 1e9
wrdata noise_spectrum.dat density_nv
.endc
