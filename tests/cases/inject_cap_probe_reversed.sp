injection capacitance with the probe current drawn out of the input
* expect: error
vinject injects 0 dc 0 ac 0
rinject injects inj 50
cinj inj in 219f
cwire inj 0 11f
cdetector in 0 5p
iprobe in 0 dc 0 ac 1
eamp out 0 0 in 1e4
cf in out 265f
rf in out 220k
egain hg 0 out 0 -3
rload hg 0 1k
.control
ac lin 1 100k 100k
set probe_plot = $curplot
alter iprobe acmag = 0
alter vinject acmag = 1
ac lin 1 100k 100k
let inject_frequency = 100e3
.include ../../benches/inject_cap.control
echo "inject_cap_ff = $&inject_cap_ff"
.endc
.end
