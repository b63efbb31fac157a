.subckt blh sense vref out vbn vbp vdda vss

* input filter near 85 kHz, 930 kohm and 2 pF
* a test pulse's return edge holds hg at ground for a few hundred ns, which then moves the pseudo-resistor's
* terminal by a few tens of mV only, so its gate stays inside the clamp and it does not conduct backwards
* the replica's 0.4 to 0.6 nA drops up to 0.5 mV across the resistor, which adds to hg's offset from vref
XRIN1 sense rin1 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRIN2 rin1 rin2 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRIN3 rin2 rin3 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRIN4 rin3 filtered vss sky130_fd_pr__res_high_po W=0.35 L=250
XCIN filtered vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* pseudo-resistor, narrow and long for about 40 pA
* its n-well rides on the filtered input, so the only junction on sum sits at zero bias
XMR sum gate filtered filtered sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica, 18 fingers of the pseudo-resistor
* gate holds mostly to the filtered input through the gate-to-well capacitance, so it follows pulses without a separate follower
XMREP gate gate filtered filtered sky130_fd_pr__pfet_01v8_lvt W=7.56 L=16 nf=18 ad=1.0962 as=1.0962 pd=12.78 ps=12.78

* one-finger clamp from vref, holding the gate within about 100 mV of its rest level
* it bounds the start-up current to some 18 times the forward limit, so vplus cannot overshoot past the output filter
* well on the gate, because the gate rises far above vref in an overload
XMCL gate gate vref gate sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica current, about 1/15000 of a unit
XMA nd vbp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB nd nd vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=2 nf=16 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XMC gate nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitor, 2.2 pF
XCINT sum amp sky130_fd_pr__cap_mim_m3_1 W=33 L=33

* integrator amplifier, one unit in each stage
XM5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair in its own well for headroom at ss_cold, large for offset
XM1 n1 sum tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 n2 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
* mirror, large for offset and flicker noise
* W/L of 2 holds its gate near 0.64 V at ff_hot, which leaves the input pair 0.12 V clear of triode
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage, twice the mirror's W/L at twice its current, so that n2 rests at n1
XM6 amp n2 vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 amp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* miller compensation
XCC n2 nz sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRZ1 nz rz vss sky130_fd_pr__res_high_po W=1 L=30
XRZ2 rz amp vss sky130_fd_pr__res_high_po W=1 L=30

* output low-pass near 80 kHz
* vplus reaches hg with a gain near 11, so the amplifier's wideband noise is filtered here
XMO amp vdda out vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 14 pF of gate capacitance, large because its kT/C also reaches hg
XCO1 vss out vss vss sky130_fd_pr__nfet_01v8_lvt W=48 L=20 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
XCO2 vss out vss vss sky130_fd_pr__nfet_01v8_lvt W=48 L=20 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWN1 n1 vss 27f
CWN2 n2 vss 23f
CWTAIL tail vss 22f
CWAMP amp vss 18f
CWSUM sum vss 12f
CWGATE gate vss 11f
CWFILTERED filtered vss 10f
CWND nd vss 10f
CWNZ nz vss 1.2f
CWRIN1 rin1 vss 1.2f
CWRIN2 rin2 vss 1.2f
CWRIN3 rin3 vss 1.2f
CWRZ rz vss 1.2f

.ends blh
