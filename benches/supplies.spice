* bench supplies, analog, logic and the input device's own, the ground pin's return and the reference current
vsupplya supplya 0 {vdd}
vsupplyd supplyd 0 {vdd}
vsupplyr supplyr 0 {vdd}
vground ground 0 0
iref supplya iref 10u
