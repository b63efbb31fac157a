margin with a device that is not in the circuit
* expect: error
.model nm nmos level=1 vto=0.5 kp=100u
.model pm pmos level=1 vto=-0.5 kp=50u
.subckt pair d g vdd
m1 d g 0 0 nm w=10u l=1u
m2 d2 g vdd vdd pm w=10u l=1u
r2 d2 0 10k
.ends
vdd vdd 0 1.8
vg g 0 0.8
rd vdd d 10k
x1 d g vdd pair
.control
op
set margin_block = m.x1
set margin_devices = ( m1 m3 )
.include ../../benches/margin.control
echo "margin_mv = $&margin_mv"
.endc
.end
