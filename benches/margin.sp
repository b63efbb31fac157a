laishape margin: drain-source voltage over saturation of the front end's saturating devices at its operating point
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include fixture.spice
.include supplies.spice

* code 6, the comparator sampling, injection idle
vhigh high vss {vdd}
vidle idle vss 0
vinject injects 0 0
rinject injects inj 50
xfrontend in inj hg lg iref idle high high idle idle high comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp vss 5f

.control
op

* op-amps: every device, the same list for the shaper, the gain stage and the vref buffer
set margin_devices = ( xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8_lvt
+ xm4.msky130_fd_pr__nfet_01v8_lvt xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8 )
set margin_block = m.xfrontend.xshaper.xamp
.include margin.control
echo "shaper_margin_mv = $&margin_mv"
echo "shaper worst device $margin_worst"
set margin_block = m.xfrontend.xgain.xamp
.include margin.control
echo "gain_margin_mv = $&margin_mv"
echo "gain worst device $margin_worst"
set margin_block = m.xfrontend.xgain.xbuf
.include margin.control
echo "buffer_margin_mv = $&margin_mv"
echo "buffer worst device $margin_worst"

* comparator amplifier while it follows hg, the output inverters left out
set margin_devices = ( xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8
+ xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8
+ xm8.msky130_fd_pr__pfet_01v8 xm9.msky130_fd_pr__pfet_01v8 )
set margin_block = m.xfrontend.xcomparator
.include margin.control
echo "comparator_margin_mv = $&margin_mv"
echo "comparator worst device $margin_worst"

* baseline holder: integrator amplifier and the replica's current source and sink
set margin_devices = ( xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8
+ xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__pfet_01v8
+ xma.msky130_fd_pr__pfet_01v8 xmc.msky130_fd_pr__nfet_01v8 )
set margin_block = m.xfrontend.xblh
.include margin.control
echo "blh_margin_mv = $&margin_mv"
echo "blh worst device $margin_worst"

* bias: every device
set margin_devices = ( xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmn3.msky130_fd_pr__nfet_01v8
+ xmn4.msky130_fd_pr__nfet_01v8 xmn5.msky130_fd_pr__nfet_01v8 xmn6.msky130_fd_pr__nfet_01v8 xmn7.msky130_fd_pr__nfet_01v8
+ xmn8.msky130_fd_pr__nfet_01v8 xmn9.msky130_fd_pr__nfet_01v8 xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8
+ xmp3.msky130_fd_pr__pfet_01v8 xmp4.msky130_fd_pr__pfet_01v8 xmp5.msky130_fd_pr__pfet_01v8_lvt
+ xmp6.msky130_fd_pr__pfet_01v8_lvt xmp7.msky130_fd_pr__pfet_01v8 xmp9.msky130_fd_pr__pfet_01v8
+ xmp10.msky130_fd_pr__pfet_01v8 )
set margin_block = m.xfrontend.xbias
.include margin.control
echo "bias_margin_mv = $&margin_mv"
echo "bias worst device $margin_worst"

* calibration source while idle: the source and the dump cascode, which carry its current
set margin_devices = ( xm1.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 )
set margin_block = m.xfrontend.xcalinj
.include margin.control
echo "calinj_margin_mv = $&margin_mv"
echo "calinj worst device $margin_worst"

* preamplifier: a listing of every device into margin_listing.txt, which benches/margin.tcl reads
* its devices are renumbered in the extraction, so none can be named here
set width=1000
set altshow
show m : id vds vdsat > margin_listing.txt
.endc
