read_code on known levels: code 10 with cal_done high and cal_fault low at 1.8 V
* expect: code 10 0
* expect: done 1 0
* expect: fault 0 0
vsupplya supplya 0 1.8
vcode0 code0 0 0
vcode1 code1 0 1.8
vcode2 code2 0 0
vcode3 code3 0 1.8
vdone cal_done 0 1.8
vfault cal_fault 0 0
rload supplya 0 1k
.control
tran 1n 100n
let code_at = 50n
.include ../../benches/read_code.control
echo "code = $&code"
echo "done = $&done"
echo "fault = $&fault"
.endc
.end
