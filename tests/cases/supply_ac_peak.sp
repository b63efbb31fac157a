supply sweep: a series RLC with Q = 10 at 5 MHz gives hg ten times the pin at the peak, gain 10 mV/fC
* expect: supply_ac_fc_mv 1 0.02
v_pin pin 0 dc 0 ac 1
r_series pin n1 10
l_series n1 hg 3.183u
c_series hg 0 318.3p
v_vss vss 0 0
.control
ac lin 2001 10k 100meg
set supply_ac_gain = 10
.include ../../benches/supply_ac.control
echo "supply_ac_fc_mv = $&supply_ac_fc_mv"
.endc
.end
