.subckt gain inp out fb vref vrefbuf vbn vbp vdda vss

XAMP inp tap out vbn vbp vdda vss opamp

* vref buffer, which takes the divider current
XBUF vrefq vrefbuf vrefbuf vbn vbp vdda vss opamp

* vref filter, about 2 Mohm and 8 pF, a 10 kHz corner
* vref noise reaches HG four times over through the buffer, and the bias mirrors' 1/f noise dominates it
XRF1 vref rf1 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF6 rf5 rf6 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF7 rf6 rf7 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF8 rf7 rf8 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF9 rf8 rf9 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF10 rf9 rf10 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF11 rf10 rf11 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF12 rf11 rf12 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF13 rf12 rf13 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF14 rf13 rf14 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF15 rf14 rf15 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF16 rf15 rf16 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF17 rf16 rf17 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF18 rf17 rf18 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF19 rf18 rf19 vss sky130_fd_pr__res_high_po W=0.35 L=105
XRF20 rf19 vrefq vss sky130_fd_pr__res_high_po W=0.35 L=105
XCF1 vrefq vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCF2 vrefq vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCF3 vrefq vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCF4 vrefq vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* divider, 4.5:1 from four segments 13% longer than the 5.3 kohm unit at the bottom
* the dc gain of 5.52 gives a pulse gain of 5.2 after the 19 MHz roll-off below, so that hg is about five times lg
* with the shaper's K = 0.85 setting lg
XR1 fb d1 vss sky130_fd_pr__res_high_po W=1 L=17.06
XR2 d1 d2 vss sky130_fd_pr__res_high_po W=1 L=17.06
XR3 d2 d3 vss sky130_fd_pr__res_high_po W=1 L=17.06
XR4 d3 tap vss sky130_fd_pr__res_high_po W=1 L=17.06
XR5 tap vrefbuf vss sky130_fd_pr__res_high_po W=1 L=15

* 0.38 pF across the 4R arm rolls the gain back to one above about 19 MHz, 5% less than 0.4 pF for the 5% longer arm
* the shaped pulse lies below 5 MHz, and the shaper amplifier's wideband noise would otherwise reach hg five times over
XCB fb tap sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75

* estimated wiring
CWTAP tap vss 10f
CWBUF vrefbuf vss 30f

.ends gain
