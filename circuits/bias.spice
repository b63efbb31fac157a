.subckt bias iref vbn vbnc vbp vbpc vref vthstep vdda vss

* nmos reference
* vbn serves only this block, so its unit is large (W=40 L=10, same W/L as the blocks' W=4 L=1 unit)
* its 1/f noise reaches vref, which the baseline holder passes to hg eleven times over
* sooch cascode, so the reference sink sees the drain voltage of every unit sink
* 25 kohm at 10 uA lifts the cascode gate, leaving the sink about 100 mV above saturation
* a tap 3.5 kohm down gives the pmos reference's cascode its own lower gate
XRN0 iref ntap vss sky130_fd_pr__res_high_po W=1 L=10.8
XRN1 ntap rn1 vss sky130_fd_pr__res_high_po W=1 L=27.2
XRN2 rn1 vbn vss sky130_fd_pr__res_high_po W=1 L=38
* unit cascode
XMN2 vbn iref nsrc vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* unit sink, its gate on the top of the cascode
XMN1 nsrc vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* pmos reference: sooch cascode fed by one cascoded unit sink, so every vbp unit carries 10 uA
* the sink's drain sits at vdda - Vsg, 0.39 V at sf, 1.6 V and 0 C
* its cascode gate sits 35 mV below the reference node, which keeps both sink and cascode 60 mV clear of triode
* it hangs from the reference string, not from the exported vbnc, which needs vbp first and could hold both off at power-up
XMN4 vbp ntap nsnk vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMN3 nsnk vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* unit pmos source and cascode, the source's gate on the top of the cascode
XMP2 vbp vbpc psrc vdda sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 psrc vbp vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascode gate: a diode of one eighth of a unit on an uncascoded sink
* at ss, 1.6 V and 0 C vbpc is 0.18 V, the sink's own drain, which leaves the sink 54 mV over saturation and the
* cascoded unit sources 0.25 V across them
* one sixth would lift vbpc by 45 mV more, which takes the calibration source closer to triode and its charge
* down by 1.3% at ss_cold, enough to move the calibrated code there
XMP7 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 W=3 L=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* exported cascode gate: a copy of the nmos reference, fed from the pmos side
* the reference node itself is the iref pin, so vbnc is rebuilt here
XMP4 vbnc vbpc csrc vdda sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 csrc vbp vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC2 vbnc rc2 vss sky130_fd_pr__res_high_po W=1 L=38
XRC3 rc2 cgn vss sky130_fd_pr__res_high_po W=1 L=38
XMN6 cgn vbnc csnk vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMN5 csnk cgn vss vss sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* reference string for vref, 10 uA into 50 kohm
* its own pmos diode, fed by a cascoded unit sink, so the string current does not carry the vbp branch error
XMN8 sdio iref snk2 vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMN7 snk2 vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* large pmos pair, for low output conductance and low 1/f noise on vref
* low threshold, because a standard diode took 1.29 V at 1.6 V and 0 C and left the sink's cascode in triode
XMP5 sdio sdio vdda vdda sky130_fd_pr__pfet_01v8_lvt W=64 L=8 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMP6 vref sdio vdda vdda sky130_fd_pr__pfet_01v8_lvt W=64 L=8 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XRS3 vref rs3 vss sky130_fd_pr__res_high_po W=1 L=29.5
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po W=1 L=29.5
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po W=1 L=29.5
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po W=1 L=29.5
XRS7 rs6 vss vss sky130_fd_pr__res_high_po W=1 L=29.5

* threshold step above vss, 100 uA into 0.71 kohm, 71 mV, about 14% of the calibration pulse
* a lower step lengthens the time over threshold most for the widest pulses, those of the slow corners with high
* passives, so that with the target count at 30 they calibrate about as short as the fast corners and keep room for
* the 4 ns that the peak gains from 0 to 70 C, where the amplifiers' lower bandwidth delays the peak but not the tail
* the comparator's sampling capacitor takes its charge from here when sample falls
* 0.71 kohm and 5 pF settle that kick in 4 ns, well before the calibration pulse reaches the threshold
XMP10 vthstep vbpc tsrc vdda sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8
XMP9 tsrc vbp vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=1 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8
XRT1 vthstep vss vss sky130_fd_pr__res_high_po W=2.85 L=4.95
XCT1 vthstep vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCT2 vthstep vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* estimated wiring, from the drawn preamplifier's extraction: 5 fF and 0.35 fF per um of device width on a net
* with transistors, 1 fF more for each resistor or capacitor end on it, and 1.2 fF for a joint between resistors
CWTSRC tsrc vss 117f
CWSDIO sdio vss 86f
CWCGN cgn vss 34f
CWCSNK csnk vss 33f
CWNSNK nsnk vss 33f
CWNSRC nsrc vss 33f
CWSNK2 snk2 vss 33f
CWNTAP ntap vss 21f
CWCSRC csrc vss 16f
CWPSRC psrc vss 16f
CWRC2 rc2 vss 1.2f
CWRN1 rn1 vss 1.2f
CWRS3 rs3 vss 1.2f
CWRS4 rs4 vss 1.2f
CWRS5 rs5 vss 1.2f
CWRS6 rs6 vss 1.2f

.ends bias
