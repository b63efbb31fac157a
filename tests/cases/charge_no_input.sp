charge with no input node
* expect: error
vinject injects 0 pwl(0 0 1u 0 1.005u 0.136986 3u 0.136986)
rinject injects inj 50
cinj inj 0 219f
cwire inj 0 11f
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
