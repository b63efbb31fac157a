laishape datasheet
==================

laishape is one charge preamplifier and shaper channel with two outputs, HG at 10 mV/fC and LG at 2 mV/fC. After
reset it trims its shaping so that HG peaks 70 ns after the charge. LG is taken ahead of the gain stage and its
19 MHz roll-off, so it peaks earlier than HG. The preamplifier is drawn and extracted (capacitance only), and the other
blocks are simulated from their schematics with estimated wire loads. Each figure names the run that made it.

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
     - top plate of the test injection capacitor, four 49 fF units (207 fF as drawn at tt, 179 to 238 fF over
       the corners)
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
   * - vin_ref
     - supply
     - the input device's source and well, the pad that the detector returns to, 1.6 to 2.0 V with vdda; it
       carries the input device's 180 uA and nothing else
   * - vdda, vddd, vss
     - supply
     - 1.6 to 2.0 V, one ground

Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 2.0 V,
70 C, low). The bench detector is 5 pF with 1 nA of leakage, returned to vin_ref's pad. Every supply pin, the
ground pin included, reaches the bench through a 1 nH and 0.5 Ohm bond wire, with 2 Ohm across the inductance for
its loss above 300 MHz. Test charge enters through the injection capacitor from a 50 Ohm source with 1 ns edges.
Each bench that uses it first measures the capacitor at the corner, in a run of the front end of its own, sets
each step to its charge over that value, and takes the charge as the capacitor times the step across it, so every
gain is per charge at the input. The channel carries 84 pF of decoupling on vdda and 17 pF on vddd, thin-oxide
gates of 12,000 um2 in all, and none on vin_ref.

CI also runs the channel bench at ss, 70 C with resistors and capacitors high, at 1.6 and at 2.0 V
(signoff/slow_hot.toml), where a held code gives the longest HG peaking time; its figures follow the Performance
table.

rst_n must be held low for at least 5 ms after the supply is valid, so that the HG baseline has settled within
15 mV of vref before the calibration samples it. The powerup bench ramps the supply from 0 V in 1 us, holds rst_n
low until 5.5 ms after the ramp and measures the settling time listed under Performance. It then lets the
calibration run, resets the channel once more, and compares the two codes.

Performance
-----------

Each figure is from the ``.ci/run`` of commit 076ecd5 on a fresh clone beside the project with an empty HOME,
read from the run folders and the figure list of its ``signoff run signoff/laishape.toml``, with the bench named in
the first column and the extracted preamplifier; the other blocks are schematics with estimated wiring. The supply
figures come from the noise bench, whose supply decks run after its ENC run and share its calibration. Rows marked
(project) are the project's own; the vss and vin_ref supply rows are unmet and stand in signoff/pending after three
attempts (design notes, Supply rejection).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - HG peaking time after calibration, ns (channel)
     - 64.4 to 75.6
     - 68.7
     - 68.9
     - 67.1
   * - Calibrated code (channel)
     - 1 to 14 (project)
     - 5
     - 1
     - 11
   * - cal_fault after the calibration (channel)
     - 0 (project)
     - 0
     - 0
     - 0
   * - HG gain at 30 fC at the input, mV/fC (channel)
     - 8.8 to 11.2
     - 10.51
     - 9.99
     - 10.75
   * - LG gain at 30 fC at the input, mV/fC (channel)
     - 1.76 to 2.24
     - 2.12
     - 2.10
     - 2.15
   * - Injection capacitor as drawn, fF (channel, its own run)
     -
     - 207.4
     - 238.4
     - 179.2
   * - Charge from the injection source for 30 fC at the input, fC (channel)
     -
     - 31.58
     - 31.23
     - 32.12
   * - Calibration time from reset release, us (channel)
     - at most 3
     - 2.249
     - 2.249
     - 2.249
   * - Supply power, mW (channel)
     - at most 6 at tt
     - 2.87
     - 2.53
     - 3.21
   * - HG baseline shift over the calibration, mV (channel)
     - under 1 (design)
     - 0.32
     - 0.03
     - 0.47
   * - HG baseline shift 1.4 us after a 300 fC overload, mV (channel)
     - under 1 (design)
     - 0.15
     - 0.08
     - 0.33
   * - HG baseline 2 us after the return edge of a 30 fC square pulse, mV (channel)
     - at most 1 (project)
     - 0.48
     - 0.65
     - 0.62
   * - The same after a 300 fC square pulse, mV (channel)
     - at most 1 (project)
     - 0.37
     - 0.18
     - 0.47
   * - Largest forward bias of a trim-switch junction over 300 fC and its return, V (channel)
     - at most 0.3 (project)
     - 0
     - 0
     - 0
   * - ENC at 5 pF, estimated from .noise, e- rms (noise)
     - at most 1200
     - 1078
     - 1083
     - 1117
   * - HG INL over 0 to 60 fC, % of full scale (linearity)
     - at most 1
     - 0.04
     - 0.13
     - 0.04
   * - LG INL over 0 to 300 fC, % of full scale (linearity), stretch
     - at most 3
     - 1.33
     - 1.03
     - 0.24
   * - HG baseline from vref, worst of 30 seeds, mV (baseline)
     - at most 15
     - 4.28
     -
     -
   * - HG within 15 mV of vref after a supply ramp, ms (powerup)
     - at most 5
     - 0.91
     - 1.45
     - 0.48
   * - Code after power-up against code after a second reset (powerup)
     - 0 (project)
     - 0
     - 0
     - 0
   * - Preamplifier loop phase margin, worst of codes 1, 6 and 14, deg (preamp_loop)
     - at least 45
     - 65.8
     - 68.9
     - 56.2
   * - Shaper loop phase margin, worst of codes 1, 6 and 14, deg (shaper_loop)
     - at least 45
     - 63.6
     - 67.9
     - 60.0
   * - Gain-stage loop phase margin, worst of codes 1, 6 and 14, deg (gain_loop)
     - at least 45
     - 105.7
     - 105.8
     - 106.0
   * - vref buffer loop phase margin, worst of codes 1, 6 and 14, deg (buffer_loop)
     - at least 45 (project)
     - 79.3
     - 78.2
     - 72.2
   * - Comparator sampling follower phase margin, deg (follower_loop)
     - at least 45 (project)
     - 90.4
     - 92.1
     - 88.8
   * - Baseline loop phase margin, deg (blh_loop)
     - at least 60
     - 89.4
     - 89.1
     - 89.6
   * - Baseline loop crossover, kHz (blh_loop)
     -
     - 0.83
     - 0.44
     - 1.35
   * - Smallest Vds over Vdsat of the signal path's saturated devices, mV (margin)
     - at least 50 (project)
     - 102.7
     - 53.6
     - 73.8
   * - HG excursion for a 1 mV step on vdda, fC/mV at the input (supply)
     - at most 0.1 (project)
     - 0.037
     - 0.027
     - 0.051
   * - Largest transfer from vdda to HG, 10 kHz to 100 MHz, fC/mV (supply)
     - at most 0.1 (project)
     - 0.052
     - 0.034
     - 0.073
   * - The same two figures for vddd, fC/mV (supply)
     - at most 0.1 (project)
     - 0.002, 0.004
     - 0.003, 0.004
     - 0.002, 0.003
   * - The same two figures for vss, fC/mV (supply), unmet
     - at most 0.1 (project)
     - 0.89, 1.05
     - 0.92, 1.06
     - 0.84, 0.99
   * - The same two figures for vin_ref, fC/mV (supply), unmet
     - at most 0.1 (project)
     - 1.13, 1.40
     - 1.18, 1.43
     - 1.06, 1.32
   * - Model against transistors, HG peak at 30 fC, % (model)
     - at most 5
     - 0.23
     - 0.87
     - 1.68
   * - Model's own calibrated HG peaking time, ns (model)
     - 64.4 to 75.6 (project)
     - 69.0
     - 69.0
     - 68.5
   * - Model cal_fault (model)
     - 0 (project)
     - 0
     - 0
     - 0
   * - LG 1 us after 300 fC, % of its peak, on the model (model), stretch
     - at most 1
     - 0.002
     - 0.001
     - 0.002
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

The same run's ``signoff run signoff/slow_hot.toml`` holds the channel bench at ss, 70 C with resistors and
capacitors high, where a held code gives the longest HG peaking time (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - 1.6 V
     - 2.0 V
   * - HG peaking time after calibration, ns (channel)
     - 64.4 to 75.6
     - 73.1
     - 72.1
   * - Calibrated code (channel)
     -
     - 1
     - 1
   * - HG gain at 30 fC at the input, mV/fC (channel)
     - 8.8 to 11.2
     - 10.03
     - 10.00
   * - LG gain at 30 fC at the input, mV/fC (channel)
     - 1.76 to 2.24
     - 2.11
     - 2.11
   * - Calibration time from reset release, us (channel)
     - at most 3
     - 2.249
     - 2.249
   * - cal_fault after the calibration (channel)
     - 0 (project)
     - 0
     - 0
   * - Supply power, mW (channel)
     -
     - 2.54
     - 3.22
   * - HG baseline 2 us after the return edge of a 30 / 300 fC square pulse, mV (channel)
     -
     - 0.20 / 0.17
     - 0.28 / 0.20

The ENC is an estimate from .noise at the operating point: ngspice has no periodic noise analysis and its devices
are silent in transient. It integrates the HG output noise from 1 kHz to 1 GHz, with the shot noise of the
detector leakage, at the code that the calibration picks at that corner, and divides by the gain that the same
bench measures.

The test charge enters through the drawn injection capacitor. Each bench that uses it first measures the capacitor
at the corner in a run of the front end of its own, sets the step to 30 fC over that value, and takes the charge as
the capacitor times the step across it, so every gain above is per charge at the input, as a detector's charge
sees it. The source delivers about 5% more, which charges the inj net's wiring; the channel bench prints it as the
source charge (DR20).

The figures below are made by ``make plots``, which runs the decks and scripts in doc/plots/ through
``signoff sim doc/plots/plots.toml`` (outside CI) and draws each figure with gnuplot. Every run has the extracted
preamplifier and the other blocks as schematics. Each caption names its run. The figures of pulses, linearity,
noise, code sweep and calibration were drawn at commit 633a038 and have not been drawn again since: they show the
channel as it was then, before the vin_ref pin, the bond wires, the op-amps' new compensation and the shaper's
Thevenin input pair, with eight fixed units in each array, a 100 mV threshold and a target count of 29, and with the
gains per charge from the source. Their figures differ from the tables above, which are the channel as it stands.
The layout picture is drawn from the current layout.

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

The picture is made by ``make plots`` (layout/preamp_png.py) from the layout that layout/preamp.tcl draws; it
was drawn again from the current layout. From ``signoff run signoff/preamp.toml`` in the ``.ci/run`` of commit
076ecd5: 39,032 um2, no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match in netgen, and
SIGNOFF PASS. Its preamplifier loop phase margin on the extracted netlist, with the 5 pF detector and the shaper's
input resistor as load, is 65.9, 68.9 and 57.0 degrees at tt, ss_cold and ff_hot in the same run.
The input device's source and well are on the vin_ref pin,
and the trim switches are transmission gates with their wells on vdda and bodies on vss.
Cf and the injection capacitor are one row of nine interleaved units with dummies all round, the 39 resistor units
lie side by side with a dummy at each end, and the sinks and the PMOS mirror are matched groups with dummy
fingers.

Calibration
-----------

After rst_n rises, two clock cycles synchronise the reset, the code is set to 8, and cal_ctrl waits 48 cycles with
sample high, so that a pulse cut short by a reset has died away. It then runs five trials of 80 cycles: four
successive-approximation trials from code 8 and one check trial at the final code. In each trial the code is set,
the comparator samples the HG baseline for 15 cycles, the sampling capacitor's bottom plate steps to vthstep (71 mV,
about 14% of the calibration pulse), and calinj injects 5 uA for two cycles (50 fC). The synchronised comparator
output is counted, and a count above 30 clears the trial bit. The check trial must count within 2 of 30. A trial
whose comparator is high before the injection, never rises or never falls, or a check trial out of tolerance, is
repeated once in the whole calibration, and a second failure sets cal_fault. cal_done rises after 2.25 us (2.65 us
with the repeat), the code is held and the logic's clock is gated off, so the HG peaking time then moves with
temperature and supply at that code until the next calibration. While rst_n is low the code is 15, and asserting
rst_n at any time, during a search too, starts a new calibration.

.. figure:: calibration.png

   Calibration at tt from reset release to cal_done, whole channel (run pulses). comp is the comparator output and
   cal_en and sample are the logic's outputs inside the channel, each shown against half the supply. In this run
   the logic first holds sample high for 48 cycles, the search sets 8, 4, 6 and 5, the check trial keeps 5, and
   cal_done rises 2.25 us after reset release. The spikes on the code trace are two bits of one step crossing half
   the supply about 40 ps apart.

Trim range
----------

The code sets the three capacitor arrays and the preamplifier's feedback resistor together. Each array is 6 fixed
and 15 switched units of 46.8 fF, 0.5 to 1.75 of its capacitance at code 6. Rf is R1 (345.6 kOhm) in parallel
with R2, which is 12 plus code units of 28.8 kOhm, so Rf runs from 173 to 239 kOhm.

.. figure:: code_sweep.png

   HG peaking time at 30 fC against the code, front end at tt with the code held by its bits and no logic (run
   code_sweep). It runs from 54.4 ns at code 0 to 92.2 ns at code 15, in steps of 1.8 to 3.0 ns. The band is the
   specification's window of 64.4 to 75.6 ns around the 70 ns target. In that run the calibration at tt picked code 5
   (68.4 ns) rather than code 6 (71.0 ns), because it matches the time over threshold to its target count, not the
   peaking time.

The calibration lands on these codes, from the channel bench in the ``.ci/run`` of commit 076ecd5 (the code sweep
above was drawn with eight fixed units in each array, so code c there and code c + 2 here have the same
capacitance):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - HG peaking time (ns)
   * - tt
     - 5
     - 68.7
   * - ss_cold
     - 1
     - 68.9
   * - ff_hot
     - 11
     - 67.1
   * - ss, 1.6 V, 70 C, high passives (slow_hot)
     - 1
     - 73.1
   * - ss, 2.0 V, 70 C, high passives (slow_hot)
     - 1
     - 72.1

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

Parameters at code 8 (14 array units), read from the committed sets, which ``make model-params`` wrote on the
tree of commit 076ecd5 (the model bench's model_params row holds the sets that it makes in CI within 1% of them):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - preamp_rf_8 (kOhm)
     - 216.3
     - 240.3
     - 191.7
   * - preamp_cf_8 (fF)
     - 236.1
     - 269.5
     - 205.3
   * - preamp_rise_8 (ns)
     - 6.01
     - 5.85
     - 6.72
   * - shaper_gain_8
     - 0.854
     - 0.855
     - 0.854
   * - 1/shaper_w0_8 (ns)
     - 21.1
     - 25.7
     - 16.8
   * - shaper_q_8
     - 0.566
     - 0.538
     - 0.587
   * - gain_dc
     - 5.457
     - 5.469
     - 5.343
   * - gain_zero, gain_pole, gain_pole2 (ns)
     - 0.72, 14.3, 0.28
     - 1.41, 17.1, 0.43
     - 2.57, 11.9, 2.71
   * - calinj_current (uA)
     - 4.98
     - 4.78
     - 4.91
   * - blh_rate (1/s)
     - 512
     - 272
     - 856
   * - blh_filter (us)
     - 1.84
     - 2.57
     - 1.58
   * - comp_step_rise (mV)
     - 74.8
     - 82.1
     - 67.7
   * - comp_delay_rise, comp_delay_fall (ns)
     - 4.07, 6.84
     - 4.24, 7.19
     - 4.11, 7.17

Agreement with the transistors at the model's own code, from the model bench in the ``.ci/run`` of commit
076ecd5:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - HG peak, model (mV)
     - HG peak, transistors (mV)
     - hg_peak_error_pct
     - LG peak error (%)
     - HG peaking, model / transistors (ns)
     - lg_recovery_pct
   * - tt
     - 5
     - 314.32
     - 315.05
     - 0.234
     - 0.622
     - 69.0 / 68.55
     - 0.0015
   * - ss_cold
     - 1
     - 296.95
     - 299.55
     - 0.868
     - 1.593
     - 69.0 / 68.95
     - 0.0011
   * - ff_hot
     - 11
     - 316.94
     - 322.35
     - 1.678
     - 1.214
     - 68.5 / 67.45
     - 0.0022

The model calibrates to the same code as the transistor channel at each of the three corners. It has no noise, no
charge kick at a code change and no slewing, and it does not model the preamplifier's recovery from saturation.

Calibration logic
-----------------

rtl/cal_ctrl.sv goes through the kit's stock OpenROAD flow on sky130hd at 200 MHz (flow/cal_ctrl.tcl, ``make
flow``), timed at the kit's slow and fast Liberty corners with a 5% derate, in the ``.ci/run`` of commit 076ecd5:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - Setup slack, slow corner (ss, 100 C, 1.60 V), 5% derate
     - 0.43 ns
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
     - 2477 um2 of cells, 40% utilisation

The logic bench (tests/logic_tb.sv, run by benches/logic.tcl) runs cal_ctrl inside the model with each committed
parameter set. It checks the code against the best code of the model, cal_done within 3 us, a new search on every
reset, resets during a search and at the end of an injection, false comparator highs in the search and in the
check trial, a comparator stuck high and stuck low, and the clock gated after cal_done. It printed 0 failures and
no unknown output after reset in the ``.ci/run`` of commit 076ecd5. The codes on the model are 5, 1 and 11 at tt,
ss_cold and ff_hot.

Crossings
---------

``make peaking-crossings`` runs the channel bench at the eight crossings of 1.6 and 2.0 V, 0 and 70 C and each
transistor corner with its own passives that CI does not run, four at a time; CI runs the other four (ss_cold,
ff_hot, and ss at 70 C in signoff/slow_hot.toml). The channel and noise benches were also run at ff, 2.0 V, 70 C
with high passives (``signoff sim benches/crossings.toml channel noise --corner ff_hot_high``). Figures from those
runs on the tree of commit 076ecd5 and from the ``.ci/run`` of that commit, with the extracted preamplifier. Every
row of the channel bench is met at the twelve crossings: the return-edge rows are at most 0.88 mV, no trim-switch
junction is forward-biased, and cal_fault is 0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - HG peaking (ns)
     - HG, LG (mV/fC)
     - Run
   * - tt, 1.6 V, 0 C
     - 5
     - 67.1
     - 10.49, 2.12
     - peaking-crossings
   * - tt, 2.0 V, 0 C
     - 5
     - 67.1
     - 10.48, 2.11
     - peaking-crossings
   * - tt, 1.6 V, 70 C
     - 5
     - 71.2
     - 10.55, 2.14
     - peaking-crossings
   * - tt, 2.0 V, 70 C
     - 5
     - 70.8
     - 10.55, 2.14
     - peaking-crossings
   * - ss, 1.6 V, 0 C, high (ss_cold)
     - 1
     - 68.9
     - 9.99, 2.10
     - CI
   * - ss, 2.0 V, 0 C, high
     - 1
     - 68.1
     - 9.92, 2.09
     - peaking-crossings
   * - ss, 1.6 V, 70 C, high
     - 1
     - 73.1
     - 10.03, 2.11
     - CI (slow_hot)
   * - ss, 2.0 V, 70 C, high
     - 1
     - 72.1
     - 10.00, 2.11
     - CI (slow_hot)
   * - ff, 1.6 V, 0 C, low
     - 13
     - 67.1
     - 10.27, 2.01
     - peaking-crossings
   * - ff, 2.0 V, 0 C, low
     - 13
     - 67.1
     - 10.28, 2.01
     - peaking-crossings
   * - ff, 1.6 V, 70 C, low
     - 12
     - 69.0
     - 10.32, 2.05
     - peaking-crossings
   * - ff, 2.0 V, 70 C, low (ff_hot)
     - 11
     - 67.1
     - 10.75, 2.15
     - CI
   * - ff, 2.0 V, 70 C, high
     - 0 (missed)
     - 69.6
     - 9.98, 2.16
     - ff_hot_high

At ff, 2.0 V, 70 C with high passives the calibration ends at code 0, outside the project's 1 to 14, one step
inside either end of the 4-bit trim, so the trim has no step left below it there; and the noise bench, which
calibrates to the same code, gives an ENC of 1344 e- against 1200. Both stand in signoff/pending. Every other row
of the channel bench is met there.

``make crossings`` runs the loop benches, the margin bench, the noise bench (ENC and supply pins) and the channel
bench at the four crossings of transistor corner, supply, temperature and passive corner that benches/crossings.toml
adds to the channel's corners, and the margin and loop benches at sf and fs, 1.6 V and 0 C. It is not part of CI. It
was last run at commit ff4dcd2, on the design before the peaking repair (seven fixed array units, vthstep 89 mV, a
target count of 29, K = 0.89), and not since; the table below is of that design, the four crossings run at once,
with the channel bench at ss_cold_low, ff_hot_high and tt_hot_low run again alone after a time-out under that
load. Its headroom misses at ss_cold_low and at sf_cold stand in signoff/pending as figures of that design. The
vss and vin_ref supply rows missed at every crossing as at the corners (0.85 to 1.48 fC/mV); vdda was at most
0.072 fC/mV and vddd at most 0.004. Its codes, peaking times and ENC at ff_hot_high are superseded by the runs
above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - HG peaking (ns)
     - HG, LG (mV/fC)
     - ENC (e-)
     - Phase margin, preamp / shaper / gain / baseline / buffer / follower (deg)
     - Headroom (mV)
   * - ss, 1.6 V, 0 C, passives low
     - 13
     - 67.1
     - 10.46, 2.03
     - 939
     - 62.4 / 58.2 / 104.2 / 89.3 / 75.0 / 90.5
     - 13.7 (missed, baseline holder's replica sink)
   * - ff, 1.6 V, 70 C, passives low
     - 13
     - 72.1
     - 10.48, 2.07
     - 1072
     - 57.1 / 58.2 / 106.3 / 87.6 / 72.4 / 90.0
     - 71.8
   * - ff, 2.0 V, 70 C, passives high
     - 1
     - 77.1 (missed then)
     - 9.96, 2.08
     - 1263 (missed then)
     - 66.1 / 67.4 / 107.7 / 87.9 / 79.4 / 90.6
     - 100.4
   * - tt, 1.8 V, 70 C, passives low
     - 11
     - 68.4
     - 11.02, 2.18
     - 1078
     - 56.5 / 57.9 / 104.9 / 88.9 / 71.5 / 89.9
     - 70.4
   * - sf, 1.6 V, 0 C
     -
     -
     -
     -
     - 70.1 / 68.0 / 105.6 / - / 77.1 / 91.1
     - 28.8 (missed, bias MN9)
   * - fs, 1.6 V, 0 C
     -
     -
     -
     -
     - 67.0 / 68.0 / 107.5 / - / 77.7 / 91.4
     - 111.0

Mismatch
--------

``make peaking-mismatch`` runs the channel bench over fixed mismatch seeds at tt (benches/mismatch.toml), in which
signoff sim judges each row on its worst sample, and then prints a table of every sample. It is not part of CI.
It was last run at commit ff4dcd2, on the design before the peaking repair (Crossings above), with
MISMATCH_SAMPLES=10, the first 10 of its 30 seeds, five at a time; it has not been run on the design as it stands,
and the full 30-seed run is open in signoff/pending. Sample 6 did not run: the kit's mismatch draw gave the
baseline holder's XMB (0.42 um fingers) a negative Pclm, which BSIM4's parameter check treats as fatal, so
ngspice stopped, and that sample is a failure of the run. The figures of the other nine samples, read from their run folders:

.. list-table::
   :header-rows: 1

   * - Figure
     - Smallest
     - Largest
     - Limit
   * - HG peaking time (ns)
     - 70.61 (sample 9)
     - 73.36 (sample 7)
     - 64.4 to 75.6
   * - HG gain (mV/fC)
     - 10.32 (sample 7)
     - 10.74 (sample 9)
     - 8.8 to 11.2
   * - LG gain (mV/fC)
     - 2.057 (sample 7)
     - 2.153 (sample 10)
     - 1.76 to 2.24
   * - Code
     - 5
     - 6
     - 1 to 14
   * - cal_fault
     - 0
     - 0
     - 0

Samples at code 6 sit near 73.3 ns and those at code 5 near 71 to 72 ns; the count at the boundary between two
codes moves with the comparator's and the baseline's offsets, so the code step sets most of the spread.

Open items
----------

signoff/pending holds one row for each open item with its reason, and CI prints it. Every row of the
specification is met at every corner, the stretch rows too. The project's supply rows on vss and vin_ref are
unmet at every corner (0.84 to 1.43 fC/mV against 0.1) and stand there after three recorded attempts
(doc/attempts/), so the channel's configuration ends SIGNOFF OPEN, not SIGNOFF PASS, and is not signed off. The
``.ci/run`` of commit 076ecd5 on a fresh clone beside the project with an empty HOME exited 0, with SIGNOFF OPEN
for the channel (38 of 42 rows, the four open ones the vss and vin_ref rows, and 3 of 3 faults), SIGNOFF PASS for
the preamplifier and SIGNOFF PASS for the channel at ss, 70 C with high passives, and the ``.ci/run`` of commit
e091104 (documents only after 076ecd5) ended the same way (design notes, Run time).

Four figures miss at crossings outside the specification's corners and stand in signoff/pending as open items
(Crossings above): at ff, 2.0 V, 70 C with high passives the calibrated code, 0 against the project's 1 to 14,
and the ENC, 1344 e-, on the design as it stands; and the headroom at ss, 1.6 V, 0 C with low passives and at sf,
1.6 V, 0 C, from ``make crossings`` on the design before the peaking repair. The mismatch run was last made on
that design and covers the first 10 of its 30 seeds (Mismatch above); the 30-seed run is open there too. CI's
own run time is open there as well: the clean-clone runs of commits 076ecd5 and e091104 took 35 min 41 s and 42
min 4 s, and 214.6 and 257.5 core-minutes, over the 30 minutes that CI aims at and the 200 core-minutes that the
architecture allows it (design notes, Run time).

The following are not part of CI and were run outside it for the figures above: ``make peaking-crossings`` and
the channel and noise benches at ff_hot_high on the tree of commit 076ecd5, ``make model-params`` on the same tree,
and ``make crossings`` and ``make peaking-mismatch`` at commit ff4dcd2. ``make plots`` was not run again after
commit 633a038 (see the figures' note above).
