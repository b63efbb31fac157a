read_code with cal_fault missing
* expect: error
vsupplya supplya 0 1.8
vcode0 code0 0 0
vcode1 code1 0 1.8
vcode2 code2 0 0
vcode3 code3 0 1.8
vdone cal_done 0 1.8
rload supplya 0 1k
.control
tran 1n 100n
let code_at = 50n
.include ../../benches/read_code.control
echo "fault = $&fault"
.endc
.end
