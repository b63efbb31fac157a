power with no supply for the input device
* expect: error
vsupplya supplya 0 1.8
ra supplya 0 1k
vsupplyd supplyd 0 1.8
rd supplyd 0 18k


.control
tran 10n 2u
let power_from = 1u
let power_to = 1.5u
.include ../../benches/power.control
echo "power_mw = $&power_mw"
.endc
.end
