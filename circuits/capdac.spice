.subckt capdac top bot rest code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss

* fixed part, six units
* six rather than seven, so that slow transistors with high passives calibrate to seven units at code 1, at 0 C
* and at 70 C alike, with a step of headroom below it; eight units peak near 76 ns there at 70 C
* the whole array is one 46.8 fF unit, so the fixed part and the steps keep their ratio over the capacitor corner
XF1 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XF2 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XF3 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XF4 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XF5 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XF6 top bot sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69

* binary weights
XC1 top b0 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC2 top b1 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC3 top b1 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC4 top b2 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC5 top b2 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC6 top b2 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC7 top b2 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC8 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC9 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC10 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC11 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC12 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC13 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC14 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69
XC15 top b3 sky130_fd_pr__cap_mim_m3_1 W=4.69 L=4.69

* switches, one narrow finger each
* a few kohm is far below a unit's 600 kohm at 6 MHz, and the small channel keeps the charge kicked into the shaper at a code change small
* low-vt, so the bridging array stays switched in with bot near 1.1 V at 1.8 V
XM0 b0 code0 bot vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1 b1 code1 bot vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 b2 code2 bot vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 b3 code3 bot vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rest switches, the size of the main switches so that their channel charges cancel
* an open unit's plate would drift to the body and kick its top by up to C x V when it is switched in
* so it rests on a node at the plate's working level (vrefbuf for the bridging array, where lg sits)
XN0 b0 codeb0 rest vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1 b1 codeb1 rest vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 b2 codeb2 rest vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3 b3 codeb3 rest vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWB3 b3 vss 13f
CWB2 b2 vss 9f
CWB1 b1 vss 7f
CWB0 b0 vss 6f

.ends capdac
