Design notes
============

These notes record where the circuit departs from the architecture, and each design failure met while building
it, with its cause and fix. Figures are from ``signoff sim`` or ``signoff run`` at the corner named, with the
extracted preamplifier and the other blocks as schematics unless a figure says otherwise.

Departures from the architecture
--------------------------------

Preamplifier
   A folded cascode followed by a second stage. The shaper's input resistor loads the output, and a single
   folded-cascode stage reached only 40 to 45 dB into it, which lost 10 to 20% of the charge into the 5 pF
   detector. The lvt PMOS input folds into an NMOS common-gate device whose gate comes from a local reference 20
   kOhm above the sink reference, so the folding node sits near 0.6 V at every corner. An lvt PMOS mirror turns
   the cascode current around onto a cascoded high-impedance node, which keeps the amplifier inverting ahead of
   the NMOS common-source output stage with Miller compensation. The sinks run from a local, filtered reference
   rather than from vbn, whose noise they multiplied. The block draws about 300 uA.

Trim
   One code trims the three capacitor arrays and Rf together. Rf is R1 (twelve units of 28.8 kOhm) in parallel
   with R2 (twelve fixed units and binary segments of 1, 2, 4 and 8 units, each shorted by a PMOS switch while its
   bit is low), so RfCf moves by about 0.3 of the shaper's relative step. Trimming the shaper alone let the
   preamplifier's tail set the time over threshold, and trimming the whole shaping by one factor left the gain
   following Cf, which moves by 13% with the capacitor corner (see the attempts below). Each array is 8 fixed and
   15 switched units of one 46.8 fF capacitor, 0.57 to 1.64 of the capacitance at code 6. Cf and the injection
   capacitor are 5 and 4 units of one 49 fF capacitor, so the drawn injection capacitor is about 219 fF and the
   benches drive it with 137.3 mV for 30 fC. The target count is 29. Reset holds code 15, so that no open unit can
   charge up before the search.

Shaper
   The shunt capacitor is two capacitor arrays in parallel and the bridging capacitor one, so C1 = 2 C2. With
   K near 1 this allows a largest Q of 0.47 at Rb = 0.44 Rc, which the shaper uses. The bridging array's open
   units rest on vrefbuf through their own switches (see the failures below).

Gain stage
   A 0.4 pF capacitor across the upper divider arm rolls the gain back to one above about 19 MHz, and the divider
   is 4.3:1 so that the pulse gain stays near 5. Without it the shaper amplifier's wideband noise reached HG five
   times over. The vref buffer's input is filtered at about 10 kHz (2 MOhm and 8 pF). vrefbuf is also a port of
   the block, for the capacitor array.

Comparator
   The amplifier follows HG onto the 1 pF sampling capacitor while sample is high, which stores its own offset,
   and two inverters follow. The capacitor's bottom plate steps from vss to vthstep, not from vref to vref plus a
   step, so that no reference carries its charge.

Baseline holder
   The pseudo-resistor's gate follows HG through the replica's gate capacitance rather than through a source
   follower, which does not fit between 0.2 and 0.5 V. A clamp limits the reverse current at start-up, and an
   80 kHz output filter keeps the integrator amplifier's noise off vplus. Cint is 2.2 pF.

Bias
   vthstep is a 0.1 V step above vss, 20% of the calibration pulse, from 100 uA into 1 kOhm with 5 pF. The NMOS
   units inside the block are W=40 L=10 (the same W/L as the blocks' W=4 L=1 unit), because their 1/f noise
   reached HG through vref and the baseline holder. No other block uses vbn or vbnc.

Calibration
   The threshold is 20% of the calibration pulse, not 40%. At 40% the pulse's amplitude, which falls as the shaper
   slows, nearly cancelled the widening of the pulse, and the count moved one cycle for two codes. The target
   count of 29 was placed from channel runs at each corner with the drawn Cf. Reset holds the arrays at code 15
   with sample low. The search sets code 8 on its first cycle and then waits 48 cycles with sample high before
   its first trial, so that the tail of a pulse cut short by a reset has died away (DR19). A calibration takes
   2.25 us, or 2.65 us with the repeat.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Block
     - Cause
     - Fix
   * - preamp
     - The shaper's input resistor held a single-stage folded cascode near 40 dB.
     - Two stages, with a non-inverting first stage.
   * - preamp
     - A regular-Vt input device put the input at 0.51 V at ss_cold.
     - lvt input device.
   * - preamp
     - A folding sink built from vbn units multiplied the bias noise (ENC 3400 e-).
     - A local, strongly inverted and filtered reference.
   * - preamp
     - The vbnc cascode held the folding node at 0.25 V.
     - Cascode removed, mirror diode on the folding node.
   * - preamp
     - The output-stage sink was near triode at ff_hot.
     - A narrower output device.
   * - preamp
     - A 29 MHz crossover gave 7% of peaking near 5 MHz.
     - Smaller compensation capacitor.
   * - calinj
     - Dumping the current to vss made the switched node jump by about 1 V.
     - Switches placed above two half-unit cascodes.
   * - preamp
     - A filter resistor of L=40 lies outside the model bins.
     - Two L=20 devices in series.
   * - opamp
     - With a regular-Vt mirror the input pair went into triode at a 0.45 V input at ff_hot.
     - Wide lvt mirror, pair wells on vdda.
   * - opamp
     - L=0.35 for the pair held the dc gain to 52 to 58 dB.
     - W=200 L=1 pair.
   * - opamp
     - GBW of 55 MHz with a 1.47 pF Miller capacitor.
     - Larger pair, 0.59 pF and a 1.36 kOhm nulling resistor.
   * - capdac
     - Regular-Vt switches dropped the bridging array out with LG at 1.1 V.
     - lvt switches.
   * - capdac
     - An open unit's plate drifts to the body, and switching it in kicked the shaper's inverting input; HG fell by
       350 mV at a code change and the calibration ended in a fault.
     - Rest switches hold the bridging array's open units on vrefbuf, where LG sits.
   * - capdac
     - Switches of one 1 um finger a unit injected their channel charge at every code change.
     - One narrow finger each, a few kOhm against 600 kOhm of reactance.
   * - comparator
     - The sampling capacitor's bottom plate dumped 200 fC into vref (0.3 pF of its own) at each sample edge, a
       160 mV spike that reached the shaper through the array and the baseline holder (baseline shift 48 mV over
       the calibration).
     - The bottom plate steps between vss and a 1 kOhm, 5 pF vthstep.
   * - comparator
     - Offset sigma of 8.5 mV.
     - Offset storage on the sampling capacitor, sigma 0.43 mV.
   * - comparator
     - A five-transistor first stage drove its reference-side device into triode and kicked the reference by 77 mV.
     - Diode loads and a mirrored second stage.
   * - blh
     - A regular-Vt pseudo-resistor needed its gate below 0 V.
     - lvt device.
   * - blh
     - The integrator amplifier's noise reached HG at 2.7 mV rms through vplus.
     - 80 kHz output filter, Cint of 2.2 pF.
   * - blh
     - The output filter's lag made HG overshoot to the rail at start-up.
     - Clamp from vref on the gate node.
   * - bias
     - The PMOS reference's sink ran without a cascode at 0.15 V, so vbp units carried 9.5 to 10.9 uA and the
       calibration charge moved by 8% between corners.
     - Sooch reference with a cascoded sink, and vbpc from a diode of one sixth of a unit.
   * - bias
     - A copy of the reference biased in triode gave a second operating point, with vbp at 0.14 V.
     - vbpc from a diode.
   * - bias
     - The PMOS reference's sink took its cascode gate from the exported vbnc, which needs vbp first, so a supply
       ramp could leave the whole block off.
     - That cascode gate is the reference node itself.
   * - bias and gain
     - The bias mirrors' noise reached HG through vref: four times over through the vref buffer and eleven times
       over through the baseline holder (ENC 1850 e- at tt).
     - 10 kHz filter before the vref buffer, large NMOS units in the bias block (ENC 1196 e-).
   * - gain
     - The shaper amplifier's wideband noise reached HG five times over (ENC 1300 e- at ff_hot).
     - 19 MHz roll-off in the gain stage, with the shaper re-timed and the gain re-centred (ENC 1110 e-).
   * - logic
     - ngspice computes the operating point with the logic's outputs low, while the reset state had code 8 and
       sample high, so the first reset edge switched the arrays and disturbed the baseline holder.
     - The reset state is code 0 with sample low.
   * - logic
     - The target count of 29, from an ideal model at a 40% threshold, did not match the transistors.
     - Target from the channel's code sweep at each corner.
   * - benches
     - ngspice runs the logic for one analysis only, so the noise deck failed after its calibration transient.
     - The noise bench is a command that runs the calibration and the noise in two decks.
   * - preamp
     - A folding cascode draining straight into the high-impedance node, ahead of an inverting output stage, made
       the amplifier non-inverting, so Cf would have given positive feedback.
     - An lvt PMOS mirror turns the cascode current around.
   * - preamp
     - A regular-Vt PMOS mirror (threshold magnitude near 1.08 V at ss and 0 C) held the mirror node at 0.42 V and put the folding
       cascode into triode.
     - lvt mirror devices.
   * - preamp
     - A cascode gate taken from the sink reference held the folding node at 0.41 to 0.49 V, with the sinks 15 to
       35 mV into triode.
     - 20 kOhm lift on the reference column, filtered near 70 kHz.
   * - preamp
     - The gain-node cascode went 12 to 27 mV into triode at ff.
     - Output stage W=3 L=1 and a load of six units.
   * - preamp
     - With the old 8 um Miller capacitor the margin fell to 36 to 44 degrees.
     - 11.3 um capacitor (about 260 fF).
   * - capdac
     - The grounded arrays' open units floated up with node a during a supply ramp and kicked HG by up to 420 mV
       when first switched in, so the first calibration after power-up picked code 7 against 5.
     - Reset holds code 15, every unit switched in.
   * - benches
     - ngspice computes the operating point with the logic's outputs low (code 0), so the reset edge at 5 ns
       switched every unit and Rf segment and left HG 1.3 mV off when the channel bench took its baseline.
     - Reset release at 0.5 us in the channel bench.
   * - shaper
     - Ra 8% longer to centre the gain slowed the pulse, and the calibration then settled near 74 ns.
     - Ra kept, Cf and Rf scaled together instead.
   * - preamp layout
     - Magic read old .mag files from its working folder in place of newly generated cells.
     - The script deletes them, and the Makefile clears build/layout first.
   * - preamp layout
     - Guard-ring contacts on two adjacent sides came too close at the corners, and the open ring corners left
       notches where rails met them.
     - Ring contacts on two opposite sides, with plain metal painted on the others.
   * - preamp layout
     - A misplaced bridge between two guard rings shorted cascode_gate to vss (LVS dropped XM17 as a shorted
       device), and a moved n-well tap later shorted fb to t1.
     - Coordinates fixed, and the script refuses to write the layout when two metal2 risers of different nets
       come too close.
   * - preamp layout
     - The first drawing left 45.8 degrees of margin at ff_hot against 56.1 on the schematic.
     - Cascodes, XM6, XM8 and the reference resistors moved beside the mirror, and the in and fb wires kept apart
       (48.8 degrees).
   * - benches
     - The preamplifier-alone bench loaded the output with input-resistor segments of L=11.1, a value the shaper
       no longer has, so its margin read 50.5 degrees at ff_hot.
     - Segments of L=10.28 as in the shaper (48.0, 66.1 and 70.9 degrees at ff_hot, tt and ss_cold, from
       ``signoff run signoff/preamp.toml``).
   * - preamp layout
     - The drawn Cf came out 7% large (about 2.6 fF a unit from Magic's MIM extraction and 6 fF of wiring), which
       cut the HG gain at ss_cold to 8.95 mV/fC and lengthened its peaking time to 74.7 ns.
     - Cf units of 49 fF, so that the drawn Cf is 265 fF, with the target count moved to 29.

Peaking-time budget
-------------------

The calibration fixes the count of clock cycles over threshold, not the peaking time, so the peaking time after
calibration carries the terms below. Each is given as a share of 70 ns, against the row's 8%.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Term
     - Size
     - Source
   * - Code step
     - 4.8% at ss_cold, 3.2% at tt, 2.1% at ff_hot
     - Half a step of (8 + code), about 0.85 of it in peaking time, at the codes the corners land on (1, 5, 12).
   * - Count step
     - 2.4%
     - Half of 5 ns of time over threshold, which moves the peaking time 0.68 times as much. The search keeps the
       code whose count crosses the target, so the larger of this and the code step applies.
   * - Switch kick
     - about 1%
     - All four Rf switches and the arrays switching at once moved HG by 10 mV (about 1 fC). A search step
       switches one to three of them, and the comparator stores most of it with the baseline.
   * - Offsets
     - under 0.5%
     - The comparator samples the settled baseline in every trial and stores its own offset (sigma 0.43 mV). The
       baseline moves under 1 mV over the calibration, at 0.25 ns of peaking per mV.
   * - Shape and threshold
     - about 1.5%
     - The share of Rf in the trim was chosen so that the pulse shape and the threshold's resistor corner cancel
       over the corners. The channel runs at the calibrated codes span 68.1 to 70.0 ns.

The linear sum at ss_cold is 7.8%. The channel runs land within 2.7% of 70 ns at every corner.

Crossings
---------

``make crossings`` runs the four loop benches and the channel bench at the crossings of transistors, supply and
passives, from benches/crossings.toml, which adds them as corners to signoff/laishape.toml. The datasheet lists
the figures of the last run, with the extracted preamplifier and the current logic. Every row is met at each
crossing, and the code stays within 1 to 14.

Before the trim included Rf, the same crossings ended at code 0 or 15, with 64.43 ns at ss and low passives and an
LG gain of 2.25 mV/fC at ff with high passives.

Mismatch
--------

``make peaking-mismatch`` runs the channel bench over the 30 fixed mismatch seeds at tt (benches/mismatch.toml,
with the extracted preamplifier). signoff sim judges each row on its worst sample, and benches/mismatch.tcl then
prints the figures of every sample as a table. Every sample meets every row.

The datasheet lists the smallest and largest of each figure from the last run, with the current logic.

The spread of 6.2 ns comes mostly from the code step: samples at code 7 sit near 73 ns and samples at code 5 near
68 ns, because the count at the boundary between two codes moves with the comparator's and the baseline's offsets.

Preamplifier headroom
---------------------

Margin of Vds over Vdsat (V) of the devices in the signal path, from a scratch operating-point deck (not
committed) with the preamplifier loop closed and loaded by the shaper, on the schematic with the feedback network
as it was before the trim reached Rf. The input node sits at 0.97 V at ss_cold.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold
     - ss, low passives
     - ff, 1.6 V
     - ff, high passives
     - tt, 70 C
     - tt
     - ff_hot
   * - XM1 input
     - 0.917
     - 0.966
     - 0.850
     - 1.188
     - 1.057
     - 1.087
     - 1.242
   * - XM2 folding sink
     - 0.175
     - 0.125
     - 0.124
     - 0.185
     - 0.115
     - 0.159
     - 0.131
   * - XM3 folding cascode
     - 0.173
     - 0.219
     - 0.395
     - 0.732
     - 0.510
     - 0.474
     - 0.783
   * - XM5 mirror output
     - 0.166
     - 0.110
     - 0.114
     - 0.197
     - 0.120
     - 0.154
     - 0.135
   * - XM6 PMOS cascode
     - 0.204
     - 0.275
     - 0.259
     - 0.589
     - 0.457
     - 0.438
     - 0.683
   * - XM7 gain-node cascode
     - 0.298
     - 0.330
     - 0.172
     - 0.107
     - 0.183
     - 0.228
     - 0.128
   * - XM9 output
     - 0.680
     - 0.692
     - 0.954
     - 1.362
     - 1.073
     - 1.020
     - 1.385

Attempts on the ENC row
-----------------------

1. Op-amp mirror at W=80 L=2: ENC at ff_hot rose from 1300 to 1331 e- (the mirror's thermal noise dominates).
   Not kept.
2. Gain-stage roll-off at 10 MHz (0.75 pF): ENC 1105 e- at ff_hot, but the gain there fell to 8.46 mV/fC. Not
   kept.
3. Gain-stage roll-off at 19 MHz (0.4 pF), shaper resistors cut to 0.78, K 0.96, divider 4.3:1: ENC 1018, 988 and
   1110 e- at tt, ss_cold and ff_hot. Kept.

Attempts on the trim
--------------------

Each attempt was judged by a sweep of the frontend at fixed shaping (scratch decks under build/, schematic) at tt, ss_cold,
ff_hot and the four crossings, with the calibration placed where the time over threshold meets its target at tt
for 70 ns.

1. Shaper arrays alone, over a wider range: the calibrated peaking time at ss_cold fell to 63.5 ns and its LG gain
   rose to 2.30 mV/fC, because the count follows the untrimmed RfCf tail. Not kept.
2. Cf trimmed with the arrays, as its square root or in proportion: peaking within 65.6 to 76.0 ns everywhere, but
   LG at ss_cold 2.31 to 2.33 mV/fC, because the gain then follows Cf. Not kept.
3. Rf trimmed by bypass switches in series: at ss and 1.6 V the switches see 0.95 V of gate drive, so their
   on-resistance (15 to 96 kOhm for a small device) made Rf non-monotonic in the code. Not kept.
4. Rf as R1 in parallel with a coded R2, about 0.3 of the arrays' relative step: peaking 70.6, 73.4 and 71.1 ns
   and LG 2.08, 1.99 and 2.07 mV/fC at tt, ss_cold and ff_hot with codes 6, 2 and 14. Kept.

Run time
--------

CPU time of each bench at tt, from ``signoff sim`` with one ngspice thread, as measured on the first schematic
channel: channel 226 s, linearity 329 s, noise 111 s (two decks), powerup 162 s, preamp_loop 1.6 s, shaper_loop
3.0 s, gain_loop 3.4 s, blh_loop 3.6 s. These were not measured again bench by bench after the preamplifier was
drawn and the powerup bench gained its two calibrations. The baseline bench runs 30 mismatch samples of a 300 ns
transient. The powerup bench keeps the clock static with reset held until 100 ns before the first release and
bounds its step to 100 ns, as DR7 asks, and the baseline bench holds reset throughout.

The whole of ``.ci/run`` on a fresh clone of commit 633a038 with an empty HOME took 24 min 49 s on 8 cores, with
the preamplifier's layout, the model, the logic bench and the flow built from source. In signoff/laishape.toml the
rows took 826 s and the three planted faults 644 s, most of it the calibration-source fault, which reruns the
channel bench at each corner. Both configurations ended SIGNOFF PASS, and signoff/pending was empty. The model
bench takes about 47 s of CPU per corner, the logic bench 42 s, and the flow about 100 s on two threads, each
measured alone at tt with ``signoff sim``. CPU time was not measured for the whole run. A second ``.ci/run`` on a
fresh clone of commit 80139c1, after the deck helpers were shared, took 25 min 10 s, gave the same figures, and
again ended SIGNOFF PASS for both configurations.

Real-number model
-----------------

rtl/laishape_model.sv models the channel in real arithmetic for chip simulation in Icarus. Its ports are the
channel's logic pins (clk, rst_n, code, cal_done, cal_fault), and it contains rtl/cal_ctrl.sv as the instance
``control``, so the calibration runs on the RTL itself. The outputs are the real variables ``hg`` and ``lg`` in
volts, the comparator output is ``comp`` (which a testbench can force), and the task ``inject(charge_fc)`` places a
test charge at the preamplifier input. The analog sections are stepped every 50 ps, with their states held as
deviations from the operating point. The second-order sections are integrated by Heun's method and the first-order
lags exactly for an input held over the step. Cutting the step to 10 ps moved the 30 fC peak at tt by 0.003% (scratch
run, not committed).

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Section
     - Equation
     - Parameters
   * - Preamplifier
     - V(pre) = -I Rf / (1 + s Rf Cf + s^2 Rf Cf rise), limited to its output range. A charge Q changes the slope
       of V(pre) by -Q / (Cf rise), and the calibration current flows while cal_en is high.
     - preamp_rf_N, preamp_cf_N, preamp_rise_N, preamp_base, preamp_low, preamp_high, calinj_current
   * - Shaper
     - V(lg) = K w0^2 / (s^2 + s w0/Q + w0^2) (-V(pre) + (1 + 1/K) V(vplus)), limited to its output range
     - shaper_gain_N, shaper_w0_N, shaper_q_N, lg_base, lg_low, lg_high
   * - Gain stage
     - V(hg) = G (1 + s tz) / ((1 + s t1) (1 + s t2)) V(lg), limited to its output range
     - gain_dc, gain_zero, gain_pole, gain_pole2, hg_base, hg_low, hg_high
   * - Baseline holder
     - d V(amp)/dt = -rate V(hg), limited to the range from -fall_limit to rise_limit, and V(vplus) = V(amp) / (1 + s
       filter)
     - blh_rate, blh_fall_limit, blh_rise_limit, blh_filter
   * - Comparator
     - While sample is high the reference follows HG. After it falls, comp rises comp_delay_rise after HG exceeds the
       reference plus comp_step_rise, and falls comp_delay_fall after HG drops below the reference plus comp_step_fall.
     - comp_step_rise, comp_step_fall, comp_delay_rise, comp_delay_fall

Voltages in the table are deviations from each node's operating point (the _base parameters, vplus from its own).
N is the code, from 0 to 15, and the code also selects Rf, because it trims the preamplifier's Rf with the shaper.

Parameter file
~~~~~~~~~~~~~~

The model reads the file named by the plusarg ``+params=PATH``. Each line holds one name and one number in SI
units (V, A, ohm, F, s, rad/s, 1/s, V/s), and ``#`` starts a comment. Every name in the table above must appear
exactly once, the coded ones once for each code. The model stops with ``$fatal`` and the reason when the file cannot
be read, a line is not a name and one number, a name is unknown, repeated or missing, a resistance, capacitance,
time constant, rate or slope limit is not positive, or a base level lies outside its output range.
``make model-params`` runs the model bench at tt, ss_cold and ff_hot and writes the three committed sets
tests/cases/model_tt.params, model_ss_cold.params and model_ff_hot.params.

Parameter sources
~~~~~~~~~~~~~~~~~

benches/model.tcl simulates each block through the corner's models and netlists (the preamplifier as its
extraction), fits the results and writes model.params in the run folder. AC fits are linear least squares in which
each point is weighted by the inverse of its magnitude.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameters
     - Block run
     - Fit
   * - preamp_rf_N, preamp_cf_N, preamp_rise_N
     - benches/model_preamp.spice: AC current into the input beside the 5 pF detector, each code, the output loaded by
       the shaper's input resistor into a held vref
     - Re(1/Z) against 1 and w^2, Im(1/Z) against w, up to 5 MHz
   * - preamp_base, preamp_low, preamp_high
     - the same deck: operating point, then 8 uA out of and into the input
     -
   * - calinj_current
     - the same deck: cal_en high for 10 ns through its standard cells, the charge read by an ammeter into the input
     - charge over 10 ns
   * - shaper_gain_N, shaper_w0_N, shaper_q_N
     - benches/model_shaper.spice: AC at the shaper input held at preamp_base, each code, the gain stage as load, the
       baseline holder setting the operating point and 1 uF holding vplus
     - Re(1/H) against 1 and w^2, Im(1/H) against w, up to 5 MHz
   * - gain_dc, gain_zero, gain_pole, gain_pole2
     - the same deck, HG over LG at code 8
     - H = b0 + b1 s - c1 s H - c2 s^2 H, up to 20 MHz
   * - lg_base, lg_low, lg_high, hg_base, hg_low, hg_high
     - the same deck: operating point, then steps of -1.5 V and +1 V at the shaper input
     -
   * - blh_rate, blh_filter
     - benches/model_blh.spice: AC at the sense input, the dc loop closed through a 1e9 s low-pass at a gain of
       (1 + K) G
     - Im(1/H) of the integrator against w, Im of its output filter's inverse against w, up to 10 kHz
   * - blh_fall_limit, blh_rise_limit
     - the same deck: integrator slope over the first microsecond of a 0.3 V step up and down
     -
   * - comp_step_rise, comp_step_fall, comp_delay_rise, comp_delay_fall
     - benches/model_comparator.spice: sample falls at 200 ns, ramps of 0.2 mV/ns up and down give the trip points,
       0.5 V in 30 ns and back in 150 ns give the delays
     -

The values at code 8 for each corner are listed in the datasheet.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench calibrates the model, then simulates the transistor front end (the extracted preamplifier and the other
blocks as schematics, without the logic) at the model's code with 30 fC reaching the preamplifier input, and compares
the HG peaks above their baselines. Of the 218 fF that the injection source sees at tt, 207 fF couples into the
input and the rest is the capacitor's parasitic to vss and fb. The bench therefore sizes the step from the coupling
that the preamplifier run measures, and the source delivers 31.4 to 31.8 fC. The channel and linearity benches take
the charge from the source current, so their gains in mV/fC are per source charge, about 5% below the gain per charge
at the input (DR20). The transistor channel calibrates to codes 5, 1 and 12 at tt, ss_cold and ff_hot. The
datasheet lists the figures at each corner.

The model bench takes about 46 s of CPU per corner, of which the transistor front end takes 16 s, and one model run
takes 1.8 s.

The model holds no noise, no charge kick at a code change and no slewing. Its outputs clip at ranges found at dc and
it does not model the preamplifier's recovery from saturation, so lg_recovery comes from a linear tail after a
clipped peak. The model calibrates one code above the transistor channel at tt and ff_hot and to the same code at
ss_cold. The agreement row is judged at the model's own code, with the transistors run at that code.

Calibration logic implementation
--------------------------------

cal_ctrl goes through the kit's stock OpenROAD flow on sky130hd with ``make flow``, which runs flow/cal_ctrl.tcl.
The script calls the flow's own Makefile with flow/config.mk and flow/cal_ctrl.sdc, keeps every output under
build/flow (or the bench's run folder under signoff), and reads its figures from the flow's reports: the worst
slack of the paths that report_checks gives for each corner after routing and RC extraction, the last violation
count of the detailed router, which must equal the violations listed in its DRC report, and the last
check_antennas count.

.. list-table:: Flow settings
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - Clock
     - 5 ns (200 MHz), 0.1 ns uncertainty
   * - Derate
     - 0.95 early, 1.05 late, on every path
   * - Inputs and outputs
     - 1 ns delay on rst_n, comp and every output, 10 fF output load
   * - Timing corners
     - slow: ss_100C_1v60, fast: ff_n40C_1v95
   * - Repair margins
     - 0.1 ns for setup and hold
   * - Die and core
     - 90 by 90 um, core 79.1 by 78.9 um, placement density 0.55
   * - Synthesis
     - slang front end, ABC mapped for 2.5 ns, no adder map

The kit has no Liberty views at 0 and 70 C, so the slow and fast corners are the nearest ones outside the
specification's range (1.6 to 2.0 V, 0 to 70 C). The fast view is at 1.95 V, the highest that the kit has. ABC
maps for 2.5 ns because it maps with the typical view, which is about twice as fast as the slow one. With the
flow's adder map, the count's increment became a chain of half adders, and the path from count through the
tolerance compare to sample missed setup by 0.14 ns at the slow corner, which repair_timing could not recover.

Yosys maps the clock gate's latch to sky130_fd_sc_hd__dlxtn_1 and its AND to sky130_fd_sc_hd__and2_1. OpenSTA
infers a clock-gating check at the AND, and the clock tree builder gives gated_clk (34 sinks) its own tree and
pads the ungated branch (the reset synchroniser and the latch) with delay buffers to match. Both gating checks
are met. The customary form is the kit's integrated clock-gating cell, sky130_fd_sc_hd__dlclkp_1, which holds the
same latch and AND with characterised gating checks. The RTL keeps the discrete latch because the flow times it
and meets it, and because a kit cell in the RTL would need its own model in Icarus and in the channel's d_cosim
runs.

The datasheet lists the flow's results.

In the run before the wait after reset was added, the worst register-to-register setup slack at the slow corner
was 0.84 ns, from count through the tolerance compare to sample, and the design held 37 registers and latches and
18 clock buffers.

Logic bench
~~~~~~~~~~~

tests/logic_tb.sv runs cal_ctrl inside the real-number model, once with each committed parameter set (tt,
ss_cold and ff_hot), and benches/logic.tcl builds it with Icarus, runs the three sets and prints the summed
failures and unknown outputs. The bench first finds the best code from the model itself. It forces each code
onto the logic's code output, runs one trial, and counts the clock edges at which the comparator is high in the
60 cycles after the injection. The best codes are those whose count is nearest the target of 29.

.. list-table:: Logic bench checks
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Pass condition
   * - Reset test
     - No x or z on the logic's outputs or the channel's ports, 20 ns after rst_n falls with the clock static,
       and again after ten clock cycles in reset
   * - Plain calibration
     - The search starts at code 8, five trials, cal_done within 3 us of reset release, no cal_fault, and the code
       within one step of a best code
   * - Clock gating
     - After cal_done, with the comparator toggling every cycle for 200 cycles, no edge on gated_clk and no
       change in any register
   * - Second reset
     - As the plain calibration
   * - Reset during a search
     - A 20 ns reset 100 ns after the third injection, a 1 us reset at the same point, and a 20 ns reset at the
       end of the second injection, each followed by a search as the plain calibration
   * - False high before an injection
     - Comparator forced high for 20 ns from the fall of sample in the second trial: one repeat, no cal_fault, and
       the code within one step of a best code
   * - False high in the check trial
     - Comparator forced high from 220 to 260 ns after the injection: one repeat, no cal_fault, and the code within
       one step of a best code
   * - False high turning a decision
     - Comparator forced high after the pulse of the first trial that keeps its bit, long enough to take its count
       above the target: cal_fault, or the code within one step of a best code
   * - Comparator stuck high, stuck low
     - cal_fault within 3 us after one repeat, and the state then held

Every reset is checked to hold code 15 with cal_en, sample, cal_done and cal_fault low. The comparator is left
low at each release of a forced value, because the model drives it as a variable, which keeps a forced value
after its release.

The first run of the bench printed ``failures = 6``. At tt and ss_cold the 20 ns reset during a search ended in
cal_fault with code 8, because the new search sampled its first threshold on the tail of the aborted pulse
(0.557 V against a 0.496 V baseline at tt). The first trial kept its bit wrongly and the check trial then missed
its tolerance twice. cal_ctrl now waits 48 cycles (240 ns) with sample high after every reset release before its
first trial, so a calibration takes 2.25 us, or 2.65 us with the repeat. The tail of a 50 fC calibration pulse
falls below about 5 mV within 350 ns of the injection, which that wait covers even for a reset at the end of an
injection. With the wait, ``tclsh benches/logic.tcl`` (model, the committed parameter sets) printed
``failures = 0`` and ``unknown_outputs = 0``.

.. list-table:: Calibrated codes on the model
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Code
     - Best codes by the model
   * - tt
     - 6
     - 6 (count 29)
   * - ss_cold
     - 1
     - 1 and 2 (counts 28 and 30)
   * - ff_hot
     - 13
     - 12 and 13 (count 29)

The planted fault tests/faults/cal_ctrl_search_sign.patch turns the search's comparison round, so that a count
above the target keeps the trial bit. Applied by hand to a copy of the current RTL, it raised the logic bench
from 0 to 58 failures, with cal_fault at the end of every plain calibration.
