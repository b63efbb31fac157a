supply sweep: hg and vss carry the same signal, so nothing reaches hg against the chip's ground
* expect: supply_ac_fc_mv 0 0.0001
v_pin pin 0 dc 0 ac 1
r_hg pin hg 1k
r_hg_load hg 0 1meg
r_vss pin vss 1k
r_vss_load vss 0 1meg
.control
ac dec 10 10k 100meg
set supply_ac_gain = 10
.include ../../benches/supply_ac.control
echo "supply_ac_fc_mv = $&supply_ac_fc_mv"
.endc
.end
