laishape baseline-holder loop: tian probe between the holder's output and the shaper's non-inverting input
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include fixture.spice
.include supplies.spice

* code 6, injection and sampling idle
vhigh high vss {vdd}
vidle idle vss 0
vinject injects 0 0
rinject injects inj 50
xfrontend in inj hg lg iref idle high high idle idle idle comp loop_y loop_x vin_ref vdda vddd vss frontend
ccomp comp vss 5f

vloop loop_y loop_x dc 0 ac 1
iloop 0 loop_x dc 0 ac 0

.control
ac dec 20 1 100meg
set loop_first = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1 100meg
.include loop_gain.control
echo "pm_deg = $&pm_deg"
let fc_khz = fc_mhz * 1e3
echo "fc_khz = $&fc_khz"
.endc
