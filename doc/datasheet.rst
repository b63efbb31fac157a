laishape datasheet
==================

laishape is one charge preamplifier and shaper channel with two outputs, HG at 10 mV/fC and LG at 2 mV/fC, which
trims its shaping to a 70 ns peaking time after reset. The preamplifier is drawn and extracted (capacitance only),
and the other blocks are simulated from their schematics with estimated wire loads. Each figure names the run
that made it.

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
     - top plate of the test injection capacitor, four 49 fF units (about 219 fF as drawn)
   * - hg, lg
     - analog out
     - high-gain and low-gain outputs, each loaded by 1 pF in the benches
   * - iref
     - analog in
     - 10 uA reference current, sunk by the channel
   * - clk, rst_n
     - digital in
     - 200 MHz clock, active-low reset, held low for at least 5 ms after the supply is valid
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
low until 5.5 ms after the ramp and measures the settling time listed under Performance. It then lets the
calibration run, resets the channel once more, and compares the two codes.

Performance
-----------

Each figure is from ``signoff run signoff/laishape.toml`` in the ``.ci/run`` of commit 633a038 on a fresh clone,
with the bench named in the first column, on the extracted preamplifier. That run ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Peaking time after calibration, ns (channel)
     - 64.4 to 75.6
     - 68.4
     - 70.0
     - 68.0
   * - Calibrated code (channel)
     - 1 to 14 (project)
     - 5
     - 1
     - 12
   * - cal_fault after the calibration (channel)
     - 0 (project)
     - 0
     - 0
     - 0
   * - HG gain at 30 fC, mV/fC (channel)
     - 8.8 to 11.2
     - 10.20
     - 9.63
     - 10.35
   * - LG gain at 30 fC, mV/fC (channel)
     - 1.76 to 2.24
     - 2.07
     - 2.01
     - 2.06
   * - Test charge measured, fC (channel)
     - 
     - 30.0
     - 34.2
     - 26.1
   * - Calibration time from reset release, us (channel)
     - at most 3
     - 2.249
     - 2.249
     - 2.249
   * - Supply power, mW (channel)
     - at most 6 at tt
     - 2.85
     - 
     - 
   * - HG baseline shift over the calibration, mV (channel)
     - under 1 (design)
     - 0.55
     - 0.64
     - 0.54
   * - HG baseline shift 1.4 us after a 300 fC overload, mV (channel)
     - under 1 (design)
     - 0.57
     - 0.47
     - 0.89
   * - ENC at 5 pF, estimated from .noise, e- rms (noise)
     - at most 1200
     - 1079
     - 1087
     - 1128
   * - HG INL over 0 to 60 fC, % of full scale (linearity)
     - at most 1
     - 0.18
     - 0.03
     - 0.12
   * - LG INL over 0 to 300 fC, % of full scale (linearity), stretch
     - at most 3
     - 1.12
     - 1.15
     - 0.87
   * - HG baseline from vref, worst of 30 seeds, mV (baseline)
     - at most 15
     - 4.70
     - 
     - 
   * - HG within 15 mV of vref after a supply ramp, ms (powerup)
     - at most 5
     - 0.92
     - 1.48
     - 0.45
   * - Code after power-up against code after a second reset (powerup)
     - 0 (project)
     - 0
     - 0
     - 0
   * - Preamplifier loop phase margin, deg (preamp_loop)
     - at least 45
     - 67.2
     - 70.1
     - 57.4
   * - Shaper loop phase margin, deg (shaper_loop)
     - at least 45
     - 80.0
     - 84.8
     - 75.8
   * - Gain-stage loop phase margin, deg (gain_loop)
     - at least 45
     - 92.3
     - 95.4
     - 90.8
   * - Baseline loop phase margin, deg (blh_loop)
     - at least 60
     - 89.9
     - 89.4
     - 90.3
   * - Baseline loop crossover, kHz (blh_loop)
     - 
     - 0.85
     - 0.45
     - 1.41
   * - Model against transistors, HG peak at 30 fC, % (model)
     - at most 5
     - 0.22
     - 1.32
     - 0.51
   * - LG 1 us after 300 fC, % of its peak, on the model (model), stretch
     - at most 1
     - 0.006
     - 0.005
     - 0.006
   * - Logic bench failures (logic, no corner)
     - 0
     - 0
     - 
     - 
   * - Outputs unknown after reset in Icarus (logic, no corner)
     - 0
     - 0
     - 
     - 

The ENC is an estimate from .noise at the operating point: ngspice has no periodic noise analysis and its devices
are silent in transient. It integrates the HG output noise from 1 kHz to 1 GHz, with the shot noise of the
detector leakage, at the code that the calibration picks at that corner, and divides by the gain that the same
bench measures.

The test charge enters through the drawn injection capacitor, so it follows the capacitor corner, and every gain is
taken per charge measured from the source current. About 5% of that charge goes into the wiring of the inj net
rather than through the capacitor (207 of 218 fF at tt, from the model bench's preamplifier run), so the gain per
charge at the input, which a detector's charge sees, is about 5% above the gain listed (DR20).

The figures below are made by ``make plots``, which runs the decks and scripts in doc/plots/ through
``signoff sim doc/plots/plots.toml`` (outside CI) and draws each figure with gnuplot. Every run has the extracted
preamplifier and the other blocks as schematics. Each caption names its run.

.. figure:: pulses.png

   HG and LG after calibration for a nominal 30 fC, whole channel at tt, ss_cold and ff_hot (run pulses). The
   charge measured from the source current is 30.0, 34.2 and 26.1 fC at the three corners, which accounts for most
   of the spread in amplitude. The deck is the channel bench's stimulus stopped after the 30 fC pulse, and it
   prints the same figures.

.. figure:: hg_linearity.png

   HG amplitude against the measured charge from 0 to 60 fC, with the least-squares line and the residual of each
   point, front end at tt with the code held at 5, the code that the tt calibration of run pulses picked (run
   frontend). The largest residual is 0.04% of full scale, and the right axis spans the specification's 1%. The
   linearity bench reads 0.18% on the whole channel. Its printed amplitudes give 0.07% against the nominal
   charges, and the charges that it measures from the source current spread over 0.54% of each nominal step,
   against 0.15% here.

.. figure:: noise_spectrum.png

   Output noise density at HG from .noise, front end at tt with the code held at 5 and the calibration inputs idle
   (run frontend, after the steps above). It integrates to 1.76 mV rms from 1 kHz to 1 GHz, the figure that the
   noise bench divides by the gain to give the ENC of 1079 electrons.

Preamplifier layout
-------------------

.. image:: preamp_layout.png

The picture is made by ``make plots`` (layout/preamp_png.py) from the layout that layout/preamp.tcl draws. From
``signoff run signoff/preamp.toml``: 37,210 um2 (about 314 by 119 um), no DRC error in the kit's KLayout deck or
in Magic's full rules, an LVS match in netgen, and a preamplifier loop phase margin of 66.1, 70.9 and 48.0 degrees
at tt, ss_cold and ff_hot on the extracted netlist, with the 5 pF detector and the shaper's input resistor as load.
Cf and the injection capacitor are one row of nine interleaved units with dummies all round, the 39 resistor units
lie side by side with a dummy at each end, and the sinks and the PMOS mirror are matched groups with dummy
fingers.

Calibration
-----------

After rst_n rises, two clock cycles synchronise the reset, the code is set to 8, and cal_ctrl waits 48 cycles
with sample high, so that a pulse cut short by a reset has died away. It then runs five trials of 80 cycles: four
successive-approximation trials from code 8 and one check trial at the final code. In each trial the code is set,
the comparator samples the HG baseline for 15 cycles, the sampling capacitor's bottom plate steps to vthstep
(0.1 V, about 20% of the calibration pulse), and calinj injects 5 uA for two cycles (50 fC). The synchronised
comparator output is counted, and a count above 29 clears the trial bit. The check trial must count within 2 of
29. A trial whose comparator is high before the injection, never rises or never falls, or a check trial out of
tolerance, is repeated once in the whole calibration, and a second failure sets cal_fault. cal_done rises after
2.25 us (2.65 us with the repeat), the code is held and the logic's clock is gated off. While rst_n is low the
code is 15, and asserting rst_n at any time, during a search too, starts a new calibration.

.. figure:: calibration.png

   Calibration at tt from reset release to cal_done, whole channel (run pulses). comp is the comparator output and
   cal_en and sample are the logic's outputs inside the channel, each shown against half the supply. In this run
   the logic first holds sample high for 48 cycles, the search sets 8, 4, 6 and 5, the check trial keeps 5, and
   cal_done rises 2.25 us after reset release. The spikes on the code trace are two bits of one step crossing half
   the supply about 40 ps apart.

Trim range
----------

The code sets the three capacitor arrays and the preamplifier's feedback resistor together. Each array is 8 fixed
and 15 switched units of 46.8 fF, 0.57 to 1.64 of its capacitance at code 6. Rf is R1 (345.6 kOhm) in parallel
with R2, which is 12 plus code units of 28.8 kOhm, so Rf runs from 173 to 239 kOhm.

.. figure:: code_sweep.png

   Peaking time at 30 fC against the code, front end at tt with the code held by its bits and no logic (run
   code_sweep). It runs from 54.4 ns at code 0 to 92.2 ns at code 15, in steps of 1.8 to 3.0 ns. The band is the
   specification's window of 64.4 to 75.6 ns around the 70 ns target. The calibration at tt picks code 5 (68.4 ns,
   as in the channel bench) rather than code 6 (71.0 ns), because it matches the time over threshold to its target
   count, not the peaking time.

The calibration lands on these codes, from the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Peaking time (ns)
   * - tt
     - 5
     - 68.4
   * - ss_cold
     - 1
     - 70.0
   * - ff_hot
     - 12
     - 68.0

Real-number model
-----------------

rtl/laishape_model.sv models the channel in real arithmetic for chip simulation in Icarus, with cal_ctrl inside it
as RTL. The preamplifier is a second-order transimpedance with its RfCf pole, the shaper a second-order section
with w0 and Q for each code, the gain stage two poles and a zero, the baseline holder a slope-limited integrator,
and the comparator tracks the HG baseline while sample is high and trips at vthstep above it. Each output is
limited to its range at the rails. The sections are stepped every 50 ps. The design notes give the equations and
the block run behind each parameter.

.. list-table::
   :header-rows: 1

   * - Port or name
     - Kind
     - Function
   * - clk, rst_n
     - input logic
     - as the channel's pins
   * - code, cal_done, cal_fault
     - output logic
     - as the channel's pins, from the cal_ctrl instance ``control``
   * - hg, lg
     - real variables
     - outputs in volts
   * - comp
     - logic variable
     - comparator output into cal_ctrl, which a testbench can force
   * - inject(charge_fc)
     - task
     - a test charge at the preamplifier input
   * - +params=PATH
     - plusarg
     - the parameter file, one ``name value`` line each in SI units

The model bench (benches/model.tcl) simulates each block alone at the corner, with the extracted preamplifier,
writes the parameter file, calibrates the model, and then runs the transistor front end at the model's code with
30 fC at the preamplifier input. The committed sets tests/cases/model_tt.params, model_ss_cold.params and
model_ff_hot.params are written by ``make model-params``.

Parameters at code 8, from the sign-off run (the same as the committed sets that ``make model-params`` writes):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - preamp_rf_8 (kOhm)
     - 216.8
     - 240.9
     - 192.0
   * - preamp_cf_8 (fF)
     - 236.7
     - 270.9
     - 203.4
   * - preamp_rise_8 (ns)
     - 6.27
     - 5.93
     - 7.94
   * - shaper_gain_8
     - 0.963
     - 0.964
     - 0.963
   * - 1/shaper_w0_8 (ns)
     - 22.9
     - 28.3
     - 18.0
   * - shaper_q_8
     - 0.546
     - 0.526
     - 0.561
   * - gain_dc
     - 5.265
     - 5.268
     - 5.258
   * - gain_zero, gain_pole, gain_pole2 (ns)
     - 3.45, 12.5, 1.85
     - 3.85, 15.1, 1.58
     - 3.74, 10.2, 2.76
   * - calinj_current (uA)
     - 5.01
     - 4.96
     - 4.93
   * - blh_rate (1/s)
     - 513
     - 273
     - 856
   * - blh_filter (us)
     - 2.01
     - 2.72
     - 1.75
   * - comp_step_rise (mV)
     - 104.8
     - 115.7
     - 93.9
   * - comp_delay_rise, comp_delay_fall (ns)
     - 2.92, 4.56
     - 3.04, 4.76
     - 2.93, 4.70

Agreement with the transistors at the model's own code, from the sign-off run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - HG peak, model (mV)
     - HG peak, transistors (mV)
     - hg_peak_error_pct
     - LG peak error (%)
     - Peaking, model / transistors (ns)
     - lg_recovery_pct
   * - tt
     - 6
     - 314.19
     - 314.88
     - 0.219
     - 0.486
     - 72.0 / 70.95
     - 0.0060
   * - ss_cold
     - 1
     - 297.46
     - 301.42
     - 1.315
     - 2.015
     - 71.0 / 69.95
     - 0.0049
   * - ff_hot
     - 13
     - 325.49
     - 323.83
     - 0.513
     - 0.296
     - 72.0 / 69.85
     - 0.0064

The model calibrates one code above the transistor channel at tt and ff_hot (DR21). It has no noise, no charge
kick at a code change and no slewing, and it does not model the preamplifier's recovery from saturation.

Calibration logic
-----------------

rtl/cal_ctrl.sv goes through the kit's stock OpenROAD flow on sky130hd at 200 MHz (flow/cal_ctrl.tcl, ``make
flow``), timed at the kit's slow and fast Liberty corners with a 5% derate, in the sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - Setup slack, slow corner (ss, 100 C, 1.60 V), 5% derate
     - 0.42 ns
     - clock-gate latch to its AND gate
   * - Hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate
     - 0.10 ns
     - first to second stage of the reset synchroniser
   * - Detailed-route DRC violations
     - 0
     -
   * - Antenna violations
     - 0
     -
   * - Core area
     - 6241 um2
     - 2550 um2 of cells, 41% utilisation

The logic bench (tests/logic_tb.sv, run by benches/logic.tcl) runs cal_ctrl inside the model with each committed
parameter set. It checks the code against the best code of the model, cal_done within 3 us, a new search on every
reset, resets during a search and at the end of an injection, false comparator highs in the search and in the
check trial, a comparator stuck high and stuck low, and the clock gated after cal_done. It printed 0 failures and
no unknown output after reset in the sign-off run. The codes on the model are 6, 1 and 13 at tt, ss_cold and
ff_hot.

Crossings
---------

``make crossings`` runs the channel bench and the four loop benches at the crossings of transistor corner, supply,
temperature and passive corner that benches/crossings.toml adds to the channel's corners. It is not part of CI.
The run with the extracted preamplifier and the current logic (cal_done 2.249 us after reset release at each
crossing) met every row at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Peaking (ns)
     - HG (mV/fC)
     - LG (mV/fC)
     - Phase margin, preamp / shaper / gain / baseline (deg)
   * - ss, 1.6 V, 0 C, passives low
     - 14
     - 66.5
     - 9.88
     - 1.95
     - 63.2 / 76.7 / 89.5 / 89.6
   * - ff, 1.6 V, 70 C, passives low
     - 12
     - 68.4
     - 10.36
     - 2.06
     - 58.7 / 75.8 / 91.2 / 88.2
   * - ff, 2.0 V, 70 C, passives high
     - 1
     - 74.8
     - 9.61
     - 2.01
     - 67.3 / 82.6 / 95.4 / 89.0
   * - tt, 1.8 V, 70 C, passives low
     - 13
     - 69.1
     - 10.17
     - 2.02
     - 57.8 / 75.6 / 90.5 / 89.3

Mismatch
--------

``make peaking-mismatch`` runs the channel bench over 30 fixed mismatch seeds at tt (benches/mismatch.toml), in
which signoff sim judges each row on its worst sample, and then prints a table of every sample. It is not part of
CI. In the run with the extracted preamplifier and the current logic every sample met every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Smallest
     - Largest
     - Limit
   * - Peaking time (ns)
     - 67.7 (sample 28)
     - 73.9 (sample 7)
     - 64.4 to 75.6
   * - HG gain (mV/fC)
     - 9.65 (sample 6)
     - 10.27 (sample 9)
     - 8.8 to 11.2
   * - Code
     - 5
     - 7
     - 0 to 15
   * - cal_fault
     - 0
     - 0
     - 0

Samples that calibrate to code 7 sit near 73 ns and those at code 5 near 68 ns. The count at the boundary between
two codes moves with the comparator's and the baseline's offsets, so the code step sets most of the spread.

Open items
----------

signoff/pending holds one row for each open item with its reason, and it is empty: every row of the
specification is met at every corner, the stretch rows too. The following are not part of CI and were run by hand
for the figures above: ``make crossings``, ``make peaking-mismatch``, ``make plots`` and ``make model-params``. The
gains are given per charge from the injection source, about 5% below the gain per charge at the input (DR20).
