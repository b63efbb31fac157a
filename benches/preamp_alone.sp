laishape preamplifier alone: tian probe between its output and feedback network, shaper input resistor as load
.include ../circuits/bias.spice

vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* detector, 5 pF with 1 nA of leakage into the input
cdetector in vin_ref 5p
ileak vin_ref in 1n

* injection idle
vinject injects 0 0
rinject injects inj 50

* code 6
xpreamp in inj loop_x loop_y 0 vdda vdda 0 vdda 0 0 vdda vbn vbnc vbp vbpc vin_ref vdda 0 preamp
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0

* shaper input resistor into its virtual ground, held at vref
xra1 loop_x ra1 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra2 ra1 ra2 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra3 ra2 ra3 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra4 ra3 ra4 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra5 ra4 ra5 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra6 ra5 ra6 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra7 ra6 ra7 0 sky130_fd_pr__res_high_po W=1 L=10.28
xra8 ra7 virtual 0 sky130_fd_pr__res_high_po W=1 L=10.28
evirtual held 0 vref 0 1
rvirtual held virtual 100
cvirtual virtual 0 1u

.control
save loop_x vref vloop#branch
op
let pre_v = v(loop_x)
echo "pre_v = $&pre_v"

ac dec 40 10k 3g
set loop_first = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 10k 3g
.include loop_gain.control
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
.endc
