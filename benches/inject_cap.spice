* front end at code 8, idle, with a test current into the input and the injection source
vhigh high vss {vdd}
vidle idle vss 0
vinject injects 0 dc 0 ac 0
rinject injects inj 50
iprobe 0 in dc 0 ac 1
xfrontend in inj hg lg iref idle idle idle high idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp vss 5f
cwvplus vplus vss 20f

.control
save v(hg)
ac lin 1 100k 100k
set probe_plot = $curplot
alter iprobe acmag = 0
alter vinject acmag = 1
ac lin 1 100k 100k
let inject_frequency = 100e3
.include inject_cap.control
echo "inject_cap_ff = $&inject_cap_ff"
echo "inject_phase_deg = $&inject_phase_deg"
.endc
