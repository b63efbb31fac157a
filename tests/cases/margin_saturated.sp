margin of two saturated square-law devices: nmos 1.35 V over 0.3 V, pmos 1.175 V over 0.5 V
* expect: margin_mv 675 0.5
* expect: margin_index 2 0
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
set margin_devices = ( m1 m2 )
.include ../../benches/margin.control
echo "margin_mv = $&margin_mv"
echo "margin_index = $&margin_index"
.endc
.end
