* front end at the calibrated code: its gain at 30 fC, then .noise at the high-gain output
vbit0 nbit0 vss {vdd*bit0}
vbit1 nbit1 vss {vdd*bit1}
vbit2 nbit2 vss {vdd*bit2}
vbit3 nbit3 vss {vdd*bit3}
vidle idle vss 0
* shot noise of the 1 nA leakage, 2qI, as the thermal noise of 2kT/qI held at 27 C and blocked for dc
rshot in shot 51.7meg temp=27
cshot shot vin_ref 1u
vinject injects 0 dc 0 ac 1 pwl(0 0 0.3u 0 0.301u 0.1373)
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp vss 5f

.control
save v(hg) i(vinject)
tran 100p 0.8u 0 200p
meas tran qin integ i(vinject) from=0.29u to=0.7u
meas tran hgbase avg v(hg) from=0.2u to=0.299u
meas tran hgpeak max v(hg) from=0.3u to=0.7u
let charge_fc = -qin * 1e15
let gain_mv_fc = (hgpeak - hgbase) * 1e3 / charge_fc
echo "gain_mv_fc = $&gain_mv_fc"
set gain_mv_fc = $&gain_mv_fc

* output noise from 1 kHz, where the baseline holder's loop has long passed its corner
save all
noise v(hg) vinject dec 20 1k 1g 100000
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.include enc.control
echo "enc_e = $&enc_e"
.endc
