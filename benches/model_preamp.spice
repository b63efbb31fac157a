* preamplifier at each code, loaded by the shaper at the same code, then the calibration injector into it
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyd supplyd 0 {vdd}
rbondd supplyd vddd 0.5
vsupplyr supplyr 0 {vdd}
rbondr supplyr vin_ref 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* detector, input wiring and the test current
cdetector in vin_ref 5p
ileak vin_ref in 1n
cwin in 0 150f
iprobe 0 in dc 0 ac 1

* injection capacitor, driven alone for its value
vinject injects 0 dc 0 ac 0
rinject injects inj 50

* code lines
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 {vdd}
vbitb0 bitb0 0 {vdd}
vbitb1 bitb1 0 {vdd}
vbitb2 bitb2 0 {vdd}
vbitb3 bitb3 0 0
xpreamp in inj pre pre bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbnc vbp vbpc vin_ref vdda 0 preamp
cwpre pre 0 40f

* shaper as the load, its non-inverting input trimmed below so that lg sits at vref
vplus plus 0 0.8
xrplus plus vplus 0 sky130_fd_pr__res_high_po W=1 L=11.3
cwplus vplus 0 20f
xshaper pre vplus lg lg vref bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbp vdda 0 shaper
clg lg 0 1p
cwlg lg 0 40f

* calibration injector, enabled for two clock cycles through its drivers, its current read by an ammeter
vcalen cal_en_d 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
xenbuf cal_en_d 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
xeninv cal_en_d 0 0 vddd vddd cal_enb sky130_fd_sc_hd__inv_2
cwen cal_en 0 10f
cwenb cal_enb 0 10f
xcalinj cal_en cal_enb calout vbp vbpc vdda 0 calinj
vcalmeter calout in 0

.control
save supplya pre in plus vref lg vinject#branch vcalmeter#branch
set wr_singlescale
op
repeat 4
  let plus_next = v(plus) + (v(vref) - v(lg)) / 2.125
  alter vplus dc = plus_next
  op
end
let preamp_base = v(pre)
let input_level = v(in)
echo "preamp_base = $&preamp_base"
echo "input_level = $&input_level"

* transimpedance at each code, v(pre) for 1 A into the input
* an analysis makes a new current plot, so the loop keeps its state in shell variables
let supply = v(supplya)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach bit 0 1 2 3
    let high = rest - 2 * floor(rest / 2)
    let level = high * $supply
    let inverse = (1 - high) * $supply
    alter vbit{$bit} dc = $&level
    alter vbitb{$bit} dc = $&inverse
    let rest = floor(rest / 2)
  end
  ac dec 10 100k 100meg
  wrdata preamp_{$code}.txt v(pre)
end

* the rest at code 8
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = $supply
alter vbitb0 dc = $supply
alter vbitb1 dc = $supply
alter vbitb2 dc = $supply
alter vbitb3 dc = 0

* injection capacitor as the charge that reaches the input, from the output for 1 V on inj against 1 A into in
* part of the source's charge goes into the capacitor's parasitics to vss and fb, so the source current overstates it
ac lin 1 100k 100k
set probe_plot = $curplot
alter iprobe acmag = 0
alter vinject acmag = 1
ac lin 1 100k 100k
let inject_cap = imag(v(pre) / {$probe_plot}.v(pre)) / (2 * pi * 100e3)
let inject_source_cap = imag(-vinject#branch) / (2 * pi * 100e3)
echo "inject_cap = $&inject_cap"
echo "inject_source_cap = $&inject_source_cap"

* output range against a dc input current
alter iprobe dc = 8u
op
let preamp_low = v(pre)
echo "preamp_low = $&preamp_low"
alter iprobe dc = -8u
op
let preamp_high = v(pre)
echo "preamp_high = $&preamp_high"
alter iprobe dc = 0

tran 50p 100n 0 50p
meas tran calinj_charge integ vcalmeter#branch from=10n to=100n
meas tran calinj_on avg vcalmeter#branch from=23n to=28n
echo "calinj_charge = $&calinj_charge"
echo "calinj_on = $&calinj_on"
.endc
