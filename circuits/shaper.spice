.subckt shaper in vplus out fb vref code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vbn vbp vdda vss

XAMP vplus inn out vbn vbp vdda vss opamp

* resistors from one 3.16 kohm unit
* Ra, eight segments a third longer than the unit (33.6 kohm), with Rsh below, for K = 0.85
* Ra and Rsh are a Thevenin pair: 29.8 kohm from 0.888 of pre, the source impedance that 8 x 10.28 um gave for
* K = 0.96, so omega0 and Q stay as they were while the gains sit near the middle of their rows at the shorter
* calibrated peaking time of the fast corners
XRA1 in ra1 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA6 ra5 ra6 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA7 ra6 ra7 vss sky130_fd_pr__res_high_po W=1 L=11.73
XRA8 ra7 a vss sky130_fd_pr__res_high_po W=1 L=11.73
* Rsh, 266 kohm from a to vplus, narrow segments for area; its noise current is 13% of Ra's in power
* it returns to vplus, the amplifier's reference, so the dc level at a is unchanged
XRSH1 a rsh1 vss sky130_fd_pr__res_high_po W=0.35 L=65.75
XRSH2 rsh1 rsh2 vss sky130_fd_pr__res_high_po W=0.35 L=65.75
XRSH3 rsh2 rsh3 vss sky130_fd_pr__res_high_po W=0.35 L=65.75
XRSH4 rsh3 vplus vss sky130_fd_pr__res_high_po W=0.35 L=65.75
* Rb, four units for Rb = 4/9 Rc
XRB1 a rb1 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRB4 rb3 inn vss sky130_fd_pr__res_high_po W=1 L=8.65
* Rc, nine units, for 1/omega0 of 18 ns at code 7, which with the gain stage's 19 MHz pole peaks at 70 ns
XRC1 a rc1 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC4 rc3 rc4 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC5 rc4 rc5 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC6 rc5 rc6 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC7 rc6 rc7 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC8 rc7 rc8 vss sky130_fd_pr__res_high_po W=1 L=8.65
XRC9 rc8 fb vss sky130_fd_pr__res_high_po W=1 L=8.65

* shunt capacitor, twice the bridging one
* an open unit floats, and its plate drifts to vss, where it is switched in
XC1A a vss vss code0 code1 code2 code3 vss vss vss vss vss capdac
XC1B a vss vss code0 code1 code2 code3 vss vss vss vss vss capdac
* bridging capacitor, whose open units rest on vrefbuf
XC2 inn fb vref code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss capdac

* estimated wiring
CWINN inn vss 10f
CWA a vss 21f
CWRSH1 rsh1 vss 1.2f
CWRSH2 rsh2 vss 1.2f
CWRSH3 rsh3 vss 1.2f

.ends shaper
