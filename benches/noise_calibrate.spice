* channel calibrating itself, for the code that the noise estimate uses
.param trelease=0.3u
vclock clocks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clocks clk 50
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {trelease} 0 {trelease+100p} {vdd})
rreset resets rst_n 50
vinject injects 0 0
rinject injects inj 50

.control
save v(supplya) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_fault)
tran 100p 3.05u 0 200p
let code_at = 3.0u
.include read_code.control
let calibrated = done * (1 - fault)
echo "code = $&code"
echo "calibrated = $&calibrated"
.endc
