supply sweep with no gain set to refer it to the input
* expect: error
v_pin pin 0 dc 0 ac 1
r_top pin hg 4k
r_bottom hg 0 1k
v_vss vss 0 0
.control
ac dec 10 10k 100meg
.include ../../benches/supply_ac.control
echo "supply_ac_fc_mv = $&supply_ac_fc_mv"
.endc
.end
