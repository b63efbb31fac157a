.subckt comparator inp vlow vstep sample sampleb out vbn vbp vdda vss

* reference sampling with offset storage
* while sample is high the amplifier follows inp onto ref, so the capacitor holds the baseline plus the input offset
* top switch, short to keep its charge small
XS1 o2 sample ref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom-plate switches between vlow while sampling and vstep after, low threshold to pass vstep at 1.6 V
XS2 bot sample vlow vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 bot sampleb vstep vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sampling capacitor, 1 pF against the input gate
XCS ref bot sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
* local 3 pF on vstep
* without it the tail swing reaches ref through the bottom plate and lifts the rising threshold
* MIM, because vstep sits below any MOS threshold, where a gate gives a third of its oxide capacitance
XCD vstep vss sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6

* input pair, four units
XM5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
* pair well on vdda, not on the tail, so the tail swing does not couple into ref
XM1 n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 n2 ref tail vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
* diode loads on both sides, so no pair drain swings into the sampled node
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 n2 n2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, common source on the input side against a mirrored copy of the reference side
* o2 rises with inp, as the follower connection needs
XM6 o2 n1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 p1 n2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* turnaround mirror
XM8 p1 p1 vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 o2 p1 vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output inverters, the first with a low trip point near the sampled level
XM10 o3 o2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 o3 o2 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 out o3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 out o3 vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWTAIL tail vss 39f
CWP1 p1 vss 25f
CWN1 n1 vss 19f
CWN2 n2 vss 19f
CWO2 o2 vss 15f
CWREF ref vss 12f
CWBOT bot vss 7f
CWO3 o3 vss 7f

.ends comparator
