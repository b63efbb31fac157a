.subckt opamp inp inn out vbn vbp vdda vss

* tail and load both mirror vbp, so vbn is left unconnected
* tail, ten bias units for 100 uA
XM5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=1 nf=10 ad=23.2 as=23.2 pd=162.9 ps=162.9
* input pair, wide and fairly short for a low Vsg
* the shaper holds its inputs near 0.75 V at 1.6 V and 0 C, where a W=200 L=1 pair with its wells on vdda left the
* tail 6 mV over saturation
* wells on the tail: on vdda, the body effect coupled about 0.4 pF from vdda into the shaper's inverting input,
* which its 0.66 pF bridging capacitor turned into half of each millivolt of supply at lg near 6 MHz
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=280 L=0.7 nf=28 ad=40.6 as=40.6 pd=288.1 ps=288.1
XM2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=280 L=0.7 nf=28 ad=40.6 as=40.6 pd=288.1 ps=288.1
* mirror, wide and low-vt to keep the pair drains low
XM3 n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* second stage, wide for about 4 mS
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
* load, 25 bias units for 250 uA
XM7 out vbp vdda vdda sky130_fd_pr__pfet_01v8 W=400 L=1 nf=25 ad=60.32 as=60.32 pd=423.54 ps=423.54

* compensation, 0.81 pF and 1.7 kohm
* the pair drains' junctions load the tail, which follows the input, and the wiring loads the mirror, so the shaper
* at code 14 needs more than the 0.59 pF and 1.4 kohm that served with the wells on vdda and no wiring
XCC n1 nz sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XRZ nz out vss sky130_fd_pr__res_high_po W=1 L=4

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWTAIL tail vss 257f
CWN1 n1 vss 153f
CWN2 n2 vss 145f
CWNZ nz vss 1.2f

.ends opamp
