.subckt decap vdda vddd vss

* analog supply, ten gate capacitors of 1000 um2, about 84 pF
* thin-oxide gates give four times the density of MIM, and 10 um fingers keep the channel's series
* resistance near 25 ohm a device, so each stays capacitive to several hundred MHz
XCA1 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA2 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA3 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA4 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA5 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA6 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA7 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA8 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA9 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCA10 vss vdda vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* logic supply, two of the same, about 17 pF
XCD1 vss vddd vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XCD2 vss vddd vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8

* vin_ref carries no decoupling to vss, which would hand vss's signal currents to the input device's source

.ends decap
