peaking of a pulse whose inj edge comes 20 ns late, so the time counts from the edge and not from pulse_at
* expect: peaking_ns 50 0.2
* expect: hg_peak_mv 300 0.5
v_inj inj 0 pwl(0 0 1.02u 0 1.021u 0.137 3u 0.137)
r_inj inj 0 1k
v_hg hg 0 pwl(0 0.5 1u 0.5 1.0705u 0.8 1.3u 0.5 3u 0.5)
r_hg hg 0 1k
v_lg lg 0 pwl(0 0.5 1u 0.5 1.0705u 0.56 1.3u 0.5 3u 0.5)
r_lg lg 0 1k
.control
tran 1n 2u 0 1n
let pulse_at = 1u
.include ../../benches/peaking.control
echo "peaking_ns = $&peaking_ns"
echo "hg_peak_mv = $&hg_peak_mv"
echo "lg_peak_mv = $&lg_peak_mv"
.endc
.end
