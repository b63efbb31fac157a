supply step: hg dips 2 mV while the pin is stepped by 1 mV, gain 10 mV/fC
* expect: supply_step_fc_mv 0.2 0.002
v_hg hg 0 pwl(0 0.5 2u 0.5 2.1u 0.498 2.5u 0.5 5u 0.5)
v_vss vss 0 0
r_hg hg 0 1k
.control
tran 5n 5u
let supply_gain = 10
let supply_step = 1m
let supply_hold = 1.5u
let supply_at = 1.9u
.include ../../benches/supply_step.control
echo "supply_step_fc_mv = $&supply_step_fc_mv"
.endc
.end
