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
   capacitor are 5 and 4 units of one 53 fF capacitor, so the injection capacitor is 212 fF and the benches drive
   it with 141.5 mV for 30 fC. The target count is 30. Reset holds code 15, so that no open unit can charge up
   before the search.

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
   count of 30 was placed from channel runs at each corner. Reset holds the arrays at code 15 with sample low,
   and the search sets code 8 on its first cycle.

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
     - A regular-Vt PMOS mirror (|Vt| near 1.08 V at ss and 0 C) held the mirror node at 0.42 V and put the folding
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
passives, from benches/crossings.toml, which adds them as corners to signoff/laishape.toml. The run below had the
extracted preamplifier. Every row is met at each crossing, and the code stays within 1 to 14.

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

Before the trim included Rf, the same crossings ended at code 0 or 15, with 64.43 ns at ss and low passives and an
LG gain of 2.25 mV/fC at ff with high passives.

Mismatch
--------

``make peaking-mismatch`` runs the channel bench over the 30 fixed mismatch seeds at tt (benches/mismatch.toml,
with the extracted preamplifier). signoff sim judges each row on its worst sample, and benches/mismatch.tcl then
prints the figures of every sample as a table. Every sample meets every row.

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
     - 1 to 14
   * - cal_fault
     - 0
     - 0
     - 0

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

The whole of ``.ci/run`` on a fresh clone with an empty HOME took 12 min 35 s on 8 cores (68 min of CPU), with
the preamplifier's layout built from its script. signoff/laishape.toml ended SIGNOFF OPEN with only the rows of
signoff/pending open, and signoff/preamp.toml ended SIGNOFF PASS.
