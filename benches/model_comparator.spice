* comparator alone on a high-gain source, sampling its baseline, then slow ramps for its threshold and steep ones for its delay
vsupplya supplya 0 {vdd}
rbonda supplya vdda 0.5
vsupplyd supplyd 0 {vdd}
rbondd supplyd vddd 0.5
iref vdda iref 10u
xbias iref vbn vbnc vbp vbpc vref vthstep vdda 0 bias
cwstep vthstep 0 20f

* sample falls at 200 ns, as at the end of the settling cycles
vsample sample_d 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xsamplebuf sample_d 0 0 vddd vddd sample_a sky130_fd_sc_hd__buf_2
xsampleinv sample_d 0 0 vddd vddd sampleb_a sky130_fd_sc_hd__inv_2
cwsample sample_a 0 10f
cwsampleb sampleb_a 0 10f

* high-gain output: 0.2 mV/ns up and down, then 0.5 V in 30 ns and back in 150 ns, near a calibration pulse
vhg source 0 pwl(0 {hg_base} 300n {hg_base} 1.3u {hg_base + 0.2} 2.3u {hg_base} 2.5u {hg_base}
+ 2.53u {hg_base + 0.5} 2.58u {hg_base + 0.5} 2.73u {hg_base})
rhg source hg 50
chg hg 0 1p
cwhg hg 0 60f

xcomparator hg 0 vthstep sample_a sampleb_a comp vbn vbp vdda 0 comparator
cwcomp comp 0 10f
xcompbuf comp 0 0 vddd vddd comp_b sky130_fd_sc_hd__buf_2

.control
save supplya hg comp
tran 50p 2.8u 0 50p
let half = v(supplya)[0] / 2
meas tran sampled find v(hg) at=200n
meas tran rise_at when v(comp)=half rise=1
meas tran fall_at when v(comp)=half fall=1
meas tran rise_level find v(hg) at=rise_at
meas tran fall_level find v(hg) at=fall_at
let comp_step_rise = rise_level - sampled
let comp_step_fall = fall_level - sampled
echo "comp_step_rise = $&comp_step_rise"
echo "comp_step_fall = $&comp_step_fall"

* steep edges through the thresholds found above
let rise_cross = sampled + comp_step_rise
let fall_cross = sampled + comp_step_fall
meas tran steep_up when v(hg)=rise_cross rise=2
meas tran steep_up_out when v(comp)=half rise=2
meas tran steep_down when v(hg)=fall_cross fall=2
meas tran steep_down_out when v(comp)=half fall=2
let comp_delay_rise = steep_up_out - steep_up
let comp_delay_fall = steep_down_out - steep_down
echo "comp_delay_rise = $&comp_delay_rise"
echo "comp_delay_fall = $&comp_delay_fall"
.endc
