peaking with no lg waveform
* expect: error
v_inj inj 0 pwl(0 0 1u 0 1.001u 0.137 3u 0.137)
r_inj inj 0 1k
v_hg hg 0 pwl(0 0.5 1u 0.5 1.0705u 0.8 1.3u 0.5 3u 0.5)
r_hg hg 0 1k

.control
tran 1n 2u 0 1n
let pulse_at = 1u
.include ../../benches/peaking.control
echo "peaking_ns = $&peaking_ns"
echo "hg_peak_mv = $&hg_peak_mv"
echo "lg_peak_mv = $&lg_peak_mv"
.endc
.end
