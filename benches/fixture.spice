* bond wires, 1 nH and 0.5 ohm on every supply pin, the ground pin included
* the 2 ohm across each inductance stands for the wire's loss above 300 MHz, so that the benches need not follow
* its undamped gigahertz resonance with the pad's capacitance, which the clock edges ring up; it moves the wire's
* impedance by 5% at 100 MHz and by 0.05% at 10 MHz
lbonda supplya bonda 1n
rlossa supplya bonda 2
rbonda bonda vdda 0.5
lbondd supplyd bondd 1n
rlossd supplyd bondd 2
rbondd bondd vddd 0.5
lbondr supplyr bondr 1n
rlossr supplyr bondr 2
rbondr bondr vin_ref 0.5
lbonds ground bonds 1n
rlosss ground bonds 2
rbonds bonds vss 0.5

* detector: 5 pF with 1 nA of leakage into the input, returned to vin_ref's pad
cdetector in vin_ref 5p
ileak vin_ref in 1n

* output loads, the next stage on the chip
chg hg vss 1p
clg lg vss 1p
