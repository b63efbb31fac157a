read_code against half the supply: 1.6 V, bits at 0.9 V read high and at 0.7 V read low, code 5
* expect: code 5 0
* expect: done 1 0
vsupplya supplya 0 1.6
vcode0 code0 0 0.9
vcode1 code1 0 0.7
vcode2 code2 0 0.9
vcode3 code3 0 0.7
vdone cal_done 0 0.9
vfault cal_fault 0 0.7
rload supplya 0 1k
.control
tran 1n 100n
let code_at = 50n
.include ../../benches/read_code.control
echo "code = $&code"
echo "done = $&done"
.endc
.end
