power of three supplies into 1, 18 and 36 kohm at 1.8 V: 3.24, 0.18 and 0.09 mW
* expect: power_mw 3.51 0.002
vsupplya supplya 0 1.8
ra supplya 0 1k
vsupplyd supplyd 0 1.8
rd supplyd 0 18k
vsupplyr supplyr 0 1.8
rr supplyr 0 36k

.control
tran 10n 2u
let power_from = 1u
let power_to = 1.5u
.include ../../benches/power.control
echo "power_mw = $&power_mw"
.endc
.end
