charge of a step while the input settles 10 mV higher, so the step across the capacitor is 10 mV short
* expect: pulse_charge_fc 27.810 0.01
vinject injects 0 pwl(0 0 1u 0 1.005u 0.136986 3u 0.136986)
rinject injects inj 50
cinj inj in 219f
cwire inj 0 11f
v_in in 0 pwl(0 0 1u 0 1.1u 0.01 3u 0.01)
.control
tran 0.2n 3u 0 0.2n
let pulse_at = 1u
let inject_cap = 219f
let charge_settle = 1u
let charge_window = 0.8u
.include ../../benches/charge.control
echo "pulse_charge_fc = $&pulse_charge_fc"
echo "pulse_source_charge_fc = $&pulse_source_charge_fc"
.endc
.end
