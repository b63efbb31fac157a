* a comparator whose top switch does not reach ref
.subckt comparator inp vlow vstep sample sampleb out vbn vbp vdda vss
XS1 o2 sample held vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS ref bot sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
.ends comparator
