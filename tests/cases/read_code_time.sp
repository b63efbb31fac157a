read_code at its time: code 3 until 60 ns, then 12, read at 50 ns, with cal_fault high and cal_done low
* expect: code 3 0
* expect: done 0 0
* expect: fault 1 0
vsupplya supplya 0 1.8
vcode0 code0 0 pwl(0 1.8 60n 1.8 61n 0)
vcode1 code1 0 pwl(0 1.8 60n 1.8 61n 0)
vcode2 code2 0 pwl(0 0 60n 0 61n 1.8)
vcode3 code3 0 pwl(0 0 60n 0 61n 1.8)
vdone cal_done 0 pwl(0 0 60n 0 61n 1.8)
vfault cal_fault 0 pwl(0 1.8 60n 1.8 61n 0)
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
