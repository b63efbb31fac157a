.subckt calinj en enb out vbp vbpc vdda vss

* half-unit source, 5 uA
XM1 source vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* steering pair, small for little charge injection
XM2 inject enb source vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 dump en source vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half-unit cascodes, one in each branch
* the pair sits above the cascodes, so the source node holds still and out sees no switch edge
XM4 out vbpc inject vdda sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5 vss vbpc dump vdda sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWDUMP dump vss 8f
CWINJECT inject vss 8f
CWSOURCE source vss 8f

.ends calinj
