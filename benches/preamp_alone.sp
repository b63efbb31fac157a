laishape preamplifier alone: tian probe between its output and feedback network, shaper at code 6 as load
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/capdac.spice
.include ../circuits/shaper.spice

vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* detector, 5 pF with 1 nA of leakage into the input
cdetector in vin_ref 5p
ileak vin_ref in 1n
cwin in 0 150f

* injection idle
vinject injects 0 0
rinject injects inj 50

* code 6
xpreamp in inj loop_x loop_y 0 vdda vdda 0 vdda 0 0 vdda vbn vbnc vbp vbpc vin_ref vdda 0 preamp
vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0
cwpre loop_x 0 40f

* shaper at code 6 as the load
* vplus comes from a bench source, set below to (vref + 1.25 pre) / 2.25, the level that puts lg on vref
vplus plus 0 0.8
xrplus plus vplus 0 sky130_fd_pr__res_high_po W=1 L=11.3
cwplus vplus 0 20f
xshaper loop_x vplus lg lg vref 0 vdda vdda 0 vdda 0 0 vdda vbn vbp vdda 0 shaper
clg lg 0 1p
cwlg lg 0 40f

.control
save loop_x vref lg vloop#branch
op
repeat 3
  let plus_next = (v(vref) + 1.25 * v(loop_x)) / 2.25
  alter vplus dc = plus_next
  op
end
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
