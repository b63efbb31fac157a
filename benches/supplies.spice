* bench supplies, analog, logic and the input device's own, and the reference current
vsupplya supplya 0 {vdd}
vsupplyd supplyd 0 {vdd}
vsupplyr supplyr 0 {vdd}
iref supplya iref 10u
