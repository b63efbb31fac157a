.subckt frontend in inj hg lg iref code0_d code1_d code2_d code3_d cal_en_d sample_d comp vplus blh_out vin_ref vdda vddd vss

* analog blocks
xbias iref vbn vbnc vbp vbpc vref vthstep vdda vss bias
xpreamp in inj pre pre code0_a code1_a code2_a code3_a codeb0_a codeb1_a codeb2_a codeb3_a vbn vbnc vbp vbpc vin_ref vdda vss preamp
xcalinj cal_en_a cal_enb_a in vbp vbpc vdda vss calinj
xshaper pre vplus lg lg vrefbuf code0_a code1_a code2_a code3_a codeb0_a codeb1_a codeb2_a codeb3_a vbn vbp vdda vss shaper
xgain lg hg hg vref vrefbuf vbn vbp vdda vss gain
xblh hg vref blh_out vbn vbp vdda vss blh
* the sampling capacitor's bottom plate steps from vss to vthstep, so no reference carries its charge
xcomparator hg vss vthstep sample_a sampleb_a comp vbn vbp vdda vss comparator

* switch drivers
* buf_4 on the code lines, each of which drives three capacitor arrays
xcode0 code0_d vss vss vddd vddd code0_a sky130_fd_sc_hd__buf_4
xcode1 code1_d vss vss vddd vddd code1_a sky130_fd_sc_hd__buf_4
xcode2 code2_d vss vss vddd vddd code2_a sky130_fd_sc_hd__buf_4
xcode3 code3_d vss vss vddd vddd code3_a sky130_fd_sc_hd__buf_4
xcodeb0 code0_d vss vss vddd vddd codeb0_a sky130_fd_sc_hd__inv_2
xcodeb1 code1_d vss vss vddd vddd codeb1_a sky130_fd_sc_hd__inv_2
xcodeb2 code2_d vss vss vddd vddd codeb2_a sky130_fd_sc_hd__inv_2
xcodeb3 code3_d vss vss vddd vddd codeb3_a sky130_fd_sc_hd__inv_2
xenbuf cal_en_d vss vss vddd vddd cal_en_a sky130_fd_sc_hd__buf_2
xeninv cal_en_d vss vss vddd vddd cal_enb_a sky130_fd_sc_hd__inv_2
xsamplebuf sample_d vss vss vddd vddd sample_a sky130_fd_sc_hd__buf_2
xsampleinv sample_d vss vss vddd vddd sampleb_a sky130_fd_sc_hd__inv_2

* estimated wiring
* input trace and detector bump
cwin in vss 150f
cwpre pre vss 40f
cwlg lg vss 40f
cwhg hg vss 60f
cwref vref vss 60f
cwrefbuf vrefbuf vss 40f
cwstep vthstep vss 20f
cwvbn vbn vss 50f
cwvbnc vbnc vss 50f
cwvbp vbp vss 50f
cwvbpc vbpc vss 50f
cwcode0 code0_a vss 60f
cwcode1 code1_a vss 60f
cwcode2 code2_a vss 60f
cwcode3 code3_a vss 60f
cwcodeb0 codeb0_a vss 20f
cwcodeb1 codeb1_a vss 20f
cwcodeb2 codeb2_a vss 20f
cwcodeb3 codeb3_a vss 20f
cwen cal_en_a vss 10f
cwenb cal_enb_a vss 10f
cwsample sample_a vss 10f
cwsampleb sampleb_a vss 10f

.ends frontend
