* status outputs into the next chip cells, and the channel itself
cdone cal_done vss 5f
cfault cal_fault vss 5f
ccode0 code0 vss 5f
ccode1 code1 vss 5f
ccode2 code2 vss 5f
ccode3 code3 vss 5f
xchannel in inj hg lg iref clk rst_n cal_done cal_fault code0 code1 code2 code3 vin_ref vdda vddd vss channel
