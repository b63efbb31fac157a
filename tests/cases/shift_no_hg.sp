baseline shift with no hg waveform
* expect: error
v_hg out 0 pwl(0 0.5 2u 0.5 2.1u 0.5008 5u 0.5008)
r_hg out 0 1k
.control
tran 10n 5u
let level_from = 1u
let level_to = 1.5u
let shift_from = 3u
let shift_to = 3.5u
.include ../../benches/baseline_shift.control
echo "shift_mv = $&shift_mv"
.endc
.end
