supply step in a run that ends before the step's window closes
* expect: error
v_hg hg 0 pwl(0 0.5 2u 0.5 2.1u 0.498 3u 0.498)
v_vss vss 0 0
r_hg hg 0 1k
.control
tran 5n 3u
let supply_gain = 10
let supply_step = 1m
let supply_hold = 1.5u
let supply_at = 1.9u
.include ../../benches/supply_step.control
echo "supply_step_fc_mv = $&supply_step_fc_mv"
.endc
.end
