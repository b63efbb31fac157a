laishape datasheet
==================

laishape is one charge preamplifier and shaper channel with two outputs, HG at 10 mV/fC and LG at 2 mV/fC, which
trims its shaping to a 70 ns peaking time after reset. Every figure here comes from the schematic (the
preamplifier is not drawn yet), from the run named beside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - analog in
     - detector node, preamplifier input
   * - inj
     - analog in
     - top plate of the 200 fF test injection capacitor
   * - hg, lg
     - analog out
     - high-gain and low-gain outputs, each loaded by 1 pF in the benches
   * - iref
     - analog in
     - 10 uA reference current, sunk by the channel
   * - clk, rst_n
     - digital in
     - 200 MHz clock, active-low reset
   * - cal_done, cal_fault
     - digital out
     - calibration status
   * - code0 to code3
     - digital out
     - calibrated capacitor code
   * - vdda, vddd, vss
     - supply
     - 1.6 to 2.0 V, one ground

Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 2.0 V,
70 C, low). The bench detector is 5 pF with 1 nA of leakage, and test charge enters through the injection
capacitor from a 50 Ohm source with 1 ns edges. The charge is measured in each run by integrating that source's
current.

rst_n must be held low for at least 5 ms after the supply is valid, so that the HG baseline has settled within
15 mV of vref before the calibration samples it. The powerup bench ramps the supply from 0 V in 1 us, holds rst_n
low until 5.5 ms after the ramp and measures the settling time listed under Performance.

Performance
-----------

Each figure is from ``signoff sim signoff/laishape.toml BENCH --corner CORNER``, with the bench named in the first
column.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Peaking time after calibration, ns (channel)
     - 64.4 to 75.6
     - 68.3
     - 68.9
     - 69.8
   * - Calibrated code (channel)
     -
     - 5
     - 0
     - 15
   * - HG gain at 30 fC, mV/fC (channel)
     - 8.8 to 11.2
     - 10.42
     - 10.69
     - 9.54
   * - LG gain at 30 fC, mV/fC (channel)
     - 1.76 to 2.24
     - 2.10
     - 2.22
     - 1.88
   * - Calibration time from reset release, us (channel)
     - at most 3
     - 2.009
     - 2.009
     - 2.009
   * - Supply power, mW (channel)
     - at most 6 at tt
     - 2.74
     - 2.42
     - 3.07
   * - HG baseline shift over the calibration, mV (channel)
     - under 1 (design)
     - 0.32
     - 0.21
     - 0.46
   * - HG baseline shift 1.4 us after a 300 fC overload, mV (channel)
     - under 1 (design)
     - 0.56
     - 0.46
     - 0.89
   * - ENC at 5 pF, estimated from .noise, e- rms (noise)
     - at most 1200
     - 1018
     - 988
     - 1110
   * - HG INL over 0 to 60 fC, % of full scale (linearity)
     - at most 1
     - 0.20
     - 0.27
     - 0.08
   * - LG INL over 0 to 300 fC, % of full scale (linearity), stretch
     - at most 3
     - 1.04
     - 1.08
     - 0.25
   * - HG baseline from vref, worst of 30 seeds, mV (baseline)
     - at most 15
     - 3.23
     -
     -
   * - HG within 15 mV after a supply ramp, ms (powerup)
     - at most 5
     - 0.92
     - 1.48
     - 0.45
   * - Preamplifier loop phase margin, deg (preamp_loop)
     - at least 45
     - 68.1
     - 74.7
     - 59.4
   * - Shaper loop phase margin, deg (shaper_loop)
     - at least 45
     - 79.2
     - 84.5
     - 74.7
   * - Gain-stage loop phase margin, deg (gain_loop)
     - at least 45
     - 92.4
     - 95.4
     - 90.9
   * - Baseline loop phase margin, deg (blh_loop)
     - at least 60
     - 89.3
     - 89.4
     - 89.0
   * - Baseline loop crossover, kHz (blh_loop)
     -
     - 0.85
     - 0.45
     - 1.41

The ENC is an estimate from .noise at the operating point: ngspice has no periodic noise analysis and its devices
are silent in transient. It integrates the HG output noise from 1 kHz to 1 GHz, with the shot noise of the
detector leakage, at the code that the calibration picks at that corner, and divides by the gain that the same
bench measures.

Calibration
-----------

After rst_n rises, two clock cycles synchronise the reset, and cal_ctrl runs five trials of 80 cycles: four
successive-approximation trials from code 8 and one check trial at the final code. In each trial the code is set,
the comparator samples the HG baseline for 15 cycles, the sampling capacitor's bottom plate steps to vthstep
(0.1 V, 20% of the calibration pulse), and calinj injects 5 uA for two cycles (50 fC). The synchronised comparator
output is counted, and a count above 31 clears the trial bit. The check trial must count within 2 of 31. A trial
whose comparator is high before the injection, never rises or never falls, or a check trial out of tolerance, is
repeated once in the whole calibration, and a second failure sets cal_fault. cal_done rises after 2.01 us (2.41 us
with the repeat), the code is held and the logic's clock is gated off.

The array covers 0.62 to 1.61 of the nominal capacitance. At ss_cold and ff_hot the calibration ends at code 0 and
code 15, each within 1.5% of 70 ns, so the range has little margin beyond these corners.
