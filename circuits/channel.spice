.subckt channel in inj hg lg iref clk rst_n cal_done cal_fault code0 code1 code2 code3 vin_ref vdda vddd vss

xfrontend in inj hg lg iref code0_d code1_d code2_d code3_d cal_en_d sample_d comp vplus vplus vin_ref vdda vddd vss frontend
xlogic clk_b rst_n_b comp_b code0_d code1_d code2_d code3_d cal_en_d sample_d cal_done_d cal_fault_d vddd vss cal_ctrl

* on-die decoupling
xdecap vdda vddd vss decap

* inputs to the logic
xclkbuf clk vss vss vddd vddd clk_b sky130_fd_sc_hd__buf_2
xrstbuf rst_n vss vss vddd vddd rst_n_b sky130_fd_sc_hd__buf_2
xcompbuf comp vss vss vddd vddd comp_b sky130_fd_sc_hd__buf_2

* status outputs
xcodeout0 code0_d vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xcodeout1 code1_d vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xcodeout2 code2_d vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xcodeout3 code3_d vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xdoneout cal_done_d vss vss vddd vddd cal_done sky130_fd_sc_hd__buf_2
xfaultout cal_fault_d vss vss vddd vddd cal_fault sky130_fd_sc_hd__buf_2

* estimated wiring
* the baseline holder sits beside the shaper
cwvplus vplus vss 20f
cwcomp comp vss 10f

.ends channel
