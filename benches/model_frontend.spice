* transistor front end at the model's calibrated code, one test charge
.include fixture.spice
.include supplies.spice

vbit0 nbit0 vss {vdd*bit0}
vbit1 nbit1 vss {vdd*bit1}
vbit2 nbit2 vss {vdd*bit2}
vbit3 nbit3 vss {vdd*bit3}
vidle idle vss 0
vinject injects 0 pwl(0 0 0.3u 0 0.301u {inject_step})
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp vss 5f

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
