read_code without the time to read at
* expect: error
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
.include ../../benches/read_code.control
echo "code = $&code"
.endc
.end
