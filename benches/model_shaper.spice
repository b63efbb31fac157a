* shaper and gain stage at each code, driven at the preamplifier's output level
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias

* shaper input, its test signal and wiring
vpre source 0 dc {preamp_base} ac 1 pwl(0 {preamp_base} 100n {preamp_base} 101n {preamp_base - 1.5}
+ 600n {preamp_base - 1.5} 601n {preamp_base + 1})
rpre source pre 100
cwpre pre 0 40f

* code lines
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 {vdd}
vbitb0 bitb0 0 {vdd}
vbitb1 bitb1 0 {vdd}
vbitb2 bitb2 0 {vdd}
vbitb3 bitb3 0 0
xshaper pre vplus lg lg vrefbuf bit0 bit1 bit2 bit3 bitb0 bitb1 bitb2 bitb3 vbn vbp vdda 0 shaper
xgain lg hg hg vref vrefbuf vbn vbp vdda 0 gain

* output loads and wiring
clg lg 0 1p
cwlg lg 0 40f
chg hg 0 1p
cwhg hg 0 60f
cwref vref 0 60f
cwrefbuf vrefbuf 0 40f

* the baseline holder sets the operating point, and 1 uF holds vplus still in every other analysis
xblh hg vref vplus vbn vbp vdda 0 blh
cwvplus vplus 0 20f
chold vplus 0 1u

.control
save supplya pre lg hg vplus vref vrefbuf
set wr_singlescale
op
let lg_base = v(lg)
let hg_base = v(hg)
echo "lg_base = $&lg_base"
echo "hg_base = $&hg_base"

* low-gain and high-gain outputs at each code, for 1 V at the shaper input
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
  wrdata shaper_{$code}.txt v(pre) v(lg) v(hg)
end

* output ranges, code 8, from a large step down and then up at the shaper input
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = $supply
alter vbitb0 dc = $supply
alter vbitb1 dc = $supply
alter vbitb2 dc = $supply
alter vbitb3 dc = 0
tran 1n 1u 0 1n
meas tran lg_high max v(lg) from=100n to=600n
meas tran hg_high max v(hg) from=100n to=600n
meas tran lg_low min v(lg) from=600n to=1u
meas tran hg_low min v(hg) from=600n to=1u
echo "lg_low = $&lg_low"
echo "lg_high = $&lg_high"
echo "hg_low = $&hg_low"
echo "hg_high = $&hg_high"
.endc
