laishape baseline: high-gain baseline against vref before any trim, clock static and reset held
.include ../circuits/shaper.spice
.include ../circuits/gain.spice
.include ../circuits/frontend.spice
.include ../circuits/cal_ctrl.spice
.include ../circuits/channel.spice
.include fixture.spice
.include supplies.spice

vclock clk 0 0
* a reset edge at 5 ns puts the logic in its reset state, which it then keeps
vreset resets 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rreset resets rst_n 50
vinject injects 0 0
rinject injects inj 50
.include channel_pins.spice

.control
save v(hg) v(xchannel.xfrontend.vref)
tran 1n 300n
meas tran hgend avg v(hg) from=250n to=300n
meas tran vrefend avg v(xchannel.xfrontend.vref) from=250n to=300n
let hg_offset_mv = abs(hgend - vrefend) * 1e3
echo "hg_offset_mv = $&hg_offset_mv"
.endc
