* front end at the calibrated code: each supply pin's transfer to hg, a 30 fC detector charge, then a 1 mV step on each pin in turn
.param step=1m edge=1n tcharge=0.3u tfirst=1.5u tspacing=3u thold=1.5u
.param tvdda={tfirst} tvddd={tfirst+tspacing} tvss={tfirst+2*tspacing} tvinref={tfirst+3*tspacing}
.csparam step={step}
.csparam tcharge={tcharge}
.csparam tfirst={tfirst}
.csparam tspacing={tspacing}
.csparam thold={thold}

* supply pins on the bench side, each stepped up for thold and back
vpin_vdda supplya 0 dc {vdd} ac 0 pwl(0 {vdd} {tvdda} {vdd} {tvdda+edge} {vdd+step} {tvdda+thold} {vdd+step} {tvdda+thold+edge} {vdd})
vpin_vddd supplyd 0 dc {vdd} ac 0 pwl(0 {vdd} {tvddd} {vdd} {tvddd+edge} {vdd+step} {tvddd+thold} {vdd+step} {tvddd+thold+edge} {vdd})
vpin_vss ground 0 dc 0 ac 0 pwl(0 0 {tvss} 0 {tvss+edge} {step} {tvss+thold} {step} {tvss+thold+edge} 0)
vpin_vin_ref supplyr 0 dc {vdd} ac 0 pwl(0 {vdd} {tvinref} {vdd} {tvinref+edge} {vdd+step} {tvinref+thold} {vdd+step} {tvinref+thold+edge} {vdd})
iref supplya iref 10u

* detector charge, 30 fC in 1 ns into the input
icharge vin_ref in pwl(0 0 {tcharge} 0 {tcharge+0.1n} 30u {tcharge+1n} 30u {tcharge+1.1n} 0)

* code from the calibration run, through the channel's own drivers
vbit0 nbit0 vss {vdd*bit0}
vbit1 nbit1 vss {vdd*bit1}
vbit2 nbit2 vss {vdd*bit2}
vbit3 nbit3 vss {vdd*bit3}
vidle idle vss 0
vinject injects 0 0
rinject injects inj 50
xfrontend in inj hg lg iref nbit0 nbit1 nbit2 nbit3 idle idle comp vplus vplus vin_ref vdda vddd vss frontend
ccomp comp vss 5f
xdecap vdda vddd vss decap

.control
save hg vss
tran 0.2n 13.5u 0 2n

* gain for the detector charge
let charge_end = tcharge + 0.8e-6
meas tran hg_rest avg v(hg) from=0.2u to=$&tcharge
meas tran hg_top max v(hg) from=$&tcharge to=$&charge_end
let gain_mv_fc = (hg_top - hg_rest) * 1e3 / 30
echo "supply_gain_mv_fc = $&gain_mv_fc"

* each pin's largest excursion while it is stepped, against the level just before, in fC at the input per mV
let supply_gain = gain_mv_fc
let supply_step = step
let supply_hold = thold
let k = 0
foreach pin vdda vddd vss vin_ref
  let supply_at = tfirst + k * tspacing
.include supply_step.control
  echo "supply_step_$pin = $&supply_step_fc_mv"
  let k = k + 1
end

* each pin's largest transfer to hg, against the chip's ground under the output load, referred the same way
set supply_ac_gain = "$&gain_mv_fc"
foreach pin vdda vddd vss vin_ref
  alter vpin_$pin acmag = 1
  ac dec 20 10k 100meg
.include supply_ac.control
  echo "supply_ac_$pin = $&supply_ac_fc_mv"
  alter vpin_$pin acmag = 0
end
.endc
