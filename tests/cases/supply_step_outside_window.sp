supply step: a 5 mV excursion after the window and a 0.5 mV rise inside it, gain 5 mV/fC and a 2 mV step
* expect: supply_step_fc_mv 0.05 0.001
v_hg hg 0 pwl(0 0.5 2u 0.5 2.1u 0.5005 3.5u 0.5005 3.6u 0.5 4u 0.5 4.1u 0.505 4.5u 0.505)
v_vss vss 0 0
r_hg hg 0 1k
.control
tran 5n 4.5u
let supply_gain = 5
let supply_step = 2m
let supply_hold = 1.5u
let supply_at = 1.9u
.include ../../benches/supply_step.control
echo "supply_step_fc_mv = $&supply_step_fc_mv"
.endc
.end
