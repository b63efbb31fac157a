* transistor front end at the model's calibrated code, one test charge
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyd supplyd 0 {vdd}
rbondd supplyd vddd 0.5
iref vdda iref 10u
cdetector in 0 5p
ileak 0 in 1n
chg hg 0 1p
clg lg 0 1p

vbit0 nbit0 0 {vdd*bit0}
vbit1 nbit1 0 {vdd*bit1}
vbit2 nbit2 0 {vdd*bit2}
vbit3 nbit3 0 {vdd*bit3}
vidle idle 0 0
vinject injects 0 pwl(0 0 0.3u 0 0.301u {inject_step})
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vdda vddd 0 frontend
ccomp comp 0 5f

.control
save hg lg inj vinject#branch
tran 100p 0.8u 0 100p
meas tran charge integ vinject#branch from=0.29u to=0.7u
meas tran hg_base avg v(hg) from=0.2u to=0.299u
meas tran lg_base avg v(lg) from=0.2u to=0.299u
meas tran hg_top max v(hg) from=0.3u to=0.7u
meas tran lg_top max v(lg) from=0.3u to=0.7u
meas tran hg_top_at max_at v(hg) from=0.3u to=0.7u
let charge_fc = -charge * 1e15
let hg_peak_mv = (hg_top - hg_base) * 1e3
let lg_peak_mv = (lg_top - lg_base) * 1e3
let peaking_ns = (hg_top_at - 0.3005e-6) * 1e9
echo "charge_fc = $&charge_fc"
echo "hg_peak_mv = $&hg_peak_mv"
echo "lg_peak_mv = $&lg_peak_mv"
echo "peaking_ns = $&peaking_ns"
.endc
