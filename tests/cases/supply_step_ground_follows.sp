supply step: hg and vss both rise 1 mV, so hg has not moved against the chip's ground
* expect: supply_step_fc_mv 0 0.0005
v_hg hg 0 pwl(0 0.5 2u 0.5 2.001u 0.501 5u 0.501)
v_vss vss 0 pwl(0 0 2u 0 2.001u 0.001 5u 0.001)
r_hg hg 0 1k
.control
tran 1n 5u
let supply_gain = 10
let supply_step = 1m
let supply_hold = 1.5u
let supply_at = 1.9u
.include ../../benches/supply_step.control
echo "supply_step_fc_mv = $&supply_step_fc_mv"
.endc
.end
