power averaged over its window only: the analog load doubles at 1.25 us, halfway through it
* expect: power_mw 5.13 0.01
vsupplya supplya 0 1.8
ra supplya 0 1k
vsupplyd supplyd 0 1.8
rd supplyd 0 18k
vsupplyr supplyr 0 1.8
rr supplyr 0 36k
ra2 supplya sw 1k
vsw sw 0 pwl(0 1.8 1.25u 1.8 1.2501u 0 2u 0)
.control
tran 10n 2u
let power_from = 1u
let power_to = 1.5u
.include ../../benches/power.control
echo "power_mw = $&power_mw"
.endc
.end
