* bond wires, 1 nH and 0.5 ohm on every supply pin, the ground pin included
lbonda supplya bonda 1n
rbonda bonda vdda 0.5
lbondd supplyd bondd 1n
rbondd bondd vddd 0.5
lbondr supplyr bondr 1n
rbondr bondr vin_ref 0.5
lbonds 0 bonds 1n
rbonds bonds vss 0.5

* detector: 5 pF with 1 nA of leakage into the input, returned to vin_ref's pad
cdetector in vin_ref 5p
ileak vin_ref in 1n

* output loads, the next stage on the chip
chg hg vss 1p
clg lg vss 1p
