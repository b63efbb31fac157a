junction bias with t8 above the well only before the window opens
* expect: junction_forward_v 0 0.0005
v_t8 t8 0 pwl(0 1.2 0.3u 1.2 0.35u 2.44 0.55u 2.44 0.6u 1.2 4u 1.2)
v_t4 t4 0 1.2
v_t2 t2 0 1.2
v_t1 t1 0 pwl(0 1.2 4u 1.2)
v_fb fb 0 1.2
v_well well 0 1.8
v_body body 0 0
r_t8 t8 0 1k
r_t1 t1 0 1k
.control
tran 10n 4u
let junction_t8 = v(t8)
let junction_t4 = v(t4)
let junction_t2 = v(t2)
let junction_t1 = v(t1)
let junction_fb = v(fb)
let junction_well = v(well)
let junction_body = v(body)
let junction_from = 1u
let junction_to = 3u
.include ../../benches/junction.control
echo "junction_forward_v = $&junction_forward_v"
.endc
.end
