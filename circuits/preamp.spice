.subckt preamp in inj out fb code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vbn vbnc vbp vbpc vin_ref vdda vss

* input device
* wide lvt device near weak inversion, sized for series and 1/f noise at 5 pF
* source and well on vin_ref, the pad that the detector returns to, so that the supply is common to both
XM1 fold in vin_ref vin_ref sky130_fd_pr__pfet_01v8_lvt L=0.7 W=500 nf=40 ad=72.5 as=72.5 pd=511.6 ps=511.6

* folding sink and cascode
* 20 sink units, long and strongly inverted to keep their noise current low
XM2 fold sink_quiet vss vss sky130_fd_pr__nfet_01v8 L=10 W=60 nf=20 ad=8.7 as=8.7 pd=65.8 ps=65.8
* two cascode units at 20 uA, lvt and short for a low saturation voltage and a fast folding node
XM3 mirror cascode_gate fold vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos mirror
* it turns the cascode current around, so the amplifier stays inverting with a common-source output stage
* two lvt units a side, so the mirror node leaves the folding cascode room at 1.6 V
XM4 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM5 load_source mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
* two lvt units, short for a low saturation voltage
XM6 gain pcascode_gate load_source vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* gain node sink
* a copy of the folding cascode
XM7 gain cascode_gate gain_sink vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* two sink units, which set the cascode current
XM8 gain_sink sink_quiet vss vss sky130_fd_pr__nfet_01v8 L=10 W=6 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
* narrow and long, so its gate holds the gain node above the gain node cascode's compliance
XM9 out gain vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* six units, of which the shaper input resistor takes up to about 22 uA
XM10 out vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48

* miller compensation
* 14 kohm, so the compensation zero lies in the left half-plane near 60 MHz
XRZ gain zero vss sky130_fd_pr__res_high_po W=0.69 L=30
* about 260 fF, which keeps 55 degrees of margin with Cf up to 1.3 times its value
XCC zero out sky130_fd_pr__cap_mim_m3_1 W=11.3 L=11.3

* local sink and cascode reference
* vbn and vbnc are left unconnected, because the sinks need a strongly inverted and filtered gate
* one unit with no cascode, since the resistor leaves it only 0.3 V at 1.6 V
XM11 cascode_raw vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 kohm at 10 uA lifts the cascode gate above the sink gate, leaving the sinks at least 0.1 V above saturation
XRN1 cascode_raw rn1 vss sky130_fd_pr__res_high_po W=1 L=30
XRN2 rn1 sink vss sky130_fd_pr__res_high_po W=1 L=30
* one sink unit as the diode
XM12 sink sink vss vss sky130_fd_pr__nfet_01v8 L=10 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sink gate filter near 7 kHz
* the sinks repeat their gate noise 22 times over, so the shared reference is filtered here
XM13 filter vss sink vdda sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 sink_quiet vss filter vdda sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 vss sink_quiet vss vss sky130_fd_pr__nfet_01v8 L=5 W=100 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* cascode gate filter near 70 kHz
* the folding cascode passes its gate noise to the input through the input device's output conductance
XM16 cascode_gate vss cascode_raw vdda sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 vss cascode_gate vss vss sky130_fd_pr__nfet_01v8 L=5 W=20 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* local pmos cascode gate
* one mirror unit as the diode
XM18 pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 25 kohm at 10 uA, leaving the mirror output at least 0.1 V above saturation
XRP1 pdiode rp1 vss sky130_fd_pr__res_high_po W=1 L=38
XRP2 rp1 pcascode_gate vss sky130_fd_pr__res_high_po W=1 L=38
* one sink unit draws the current
XM19 pcascode_gate sink_quiet vss vss sky130_fd_pr__nfet_01v8 L=10 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* feedback resistor, R1 in parallel with R2, from one 28.8 kohm unit
* the code adds one unit to R2 a step, which trims RfCf along with the shaper arrays (about 0.3 of their
* relative step), so the time over threshold keeps following the peaking time over the passive corners
* R1, twelve units
XR1_1 in r1_1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR1_12 r1_11 fb vss sky130_fd_pr__res_high_po W=0.69 L=59.9
* R2, twelve fixed units from the input
XR2_1 in r2_1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XR2_12 r2_11 t8 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
* R2, binary segments toward the output, each shorted while its code bit is low
* the switches sit where the output absorbs most of their channel charge
XRS3_1 t8 s3_1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_2 s3_1 s3_2 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_3 s3_2 s3_3 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_4 s3_3 s3_4 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_5 s3_4 s3_5 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_6 s3_5 s3_6 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_7 s3_6 s3_7 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS3_8 s3_7 t4 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS2_1 t4 s2_1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS2_4 s2_3 t2 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS1_1 t2 s1_1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS1_2 s1_1 t1 vss sky130_fd_pr__res_high_po W=0.69 L=59.9
XRS0_1 t1 fb vss sky130_fd_pr__res_high_po W=0.69 L=59.9

* trim switches
* transmission gates, so that a segment stays shorted wherever a large charge takes the preamplifier output
* wells on vdda and bodies on vss, which keep every junction reverse-biased over the whole output swing
* widths halve from bit 0 to bit 3, so that each on-resistance scales with its segment and the code steps
* stay binary, about 6% short of a unit at ss and 1.6 V, where the body effect is largest
XSW3 t8 code3 t4 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 t8 codeb3 t4 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 t4 code2 t2 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 t4 codeb2 t2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW1 t2 code1 t1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 t2 codeb1 t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW0 t1 code0 fb vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSN0 t1 codeb0 fb vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* dummies on the far side from the output, driven in antiphase, take back the channel charge
* they are as wide as their switches, because the far side takes most of the charge
* half-size ones left up to 6 mV on hg at ff_hot when the comparator sampled its baseline after a code step
XDM3 t8 codeb3 t8 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN3 t8 code3 t8 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDM2 t4 codeb2 t4 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 t4 code2 t4 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM1 t2 codeb1 t2 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1 t2 code1 t2 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDM0 t1 codeb0 t1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDN0 t1 code0 t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* feedback capacitor, five 49 fF units, and the injection capacitor, four of the same unit
* the drawn units and their wiring add about 3 fF each, which brings Cf to 265 fF
* one unit for both keeps the test charge and the gain in ratio over the capacitor corner
XCF1 in fb sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCF2 in fb sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCF3 in fb sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCF4 in fb sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCF5 in fb sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCINJ1 inj in sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCINJ2 inj in sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCINJ3 inj in sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
XCINJ4 inj in sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8

.ends preamp
