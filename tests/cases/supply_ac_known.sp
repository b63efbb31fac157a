supply sweep: hg is a fifth of the pin, gain 4 mV/fC
* expect: supply_ac_fc_mv 0.05 0.0005
v_pin pin 0 dc 0 ac 1
r_top pin hg 4k
r_bottom hg 0 1k
v_vss vss 0 0
.control
ac dec 10 10k 100meg
set supply_ac_gain = 4
.include ../../benches/supply_ac.control
echo "supply_ac_fc_mv = $&supply_ac_fc_mv"
.endc
.end
