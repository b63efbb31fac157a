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
   rather than from vbn, whose noise they multiplied. The block draws about 300 uA. The input device's source and
   well sit on their own pin, vin_ref, which the detector returns to, so that the input device and the detector
   see the same supply (DR23). vin_ref carries the input device's 180 uA and nothing else.

Trim
   One code trims the three capacitor arrays and Rf together. Rf is R1 (twelve units of 28.8 kOhm) in parallel
   with R2 (twelve fixed units and binary segments of 1, 2, 4 and 8 units, each shorted by a transmission gate
   while its bit is low), so RfCf moves by about 0.3 of the shaper's relative step. Trimming the shaper alone let the
   preamplifier's tail set the time over threshold, and trimming the whole shaping by one factor left the gain
   following Cf, which moves by 13% with the capacitor corner (see the attempts below). Each array is 6 fixed and
   15 switched units of one 46.8 fF capacitor, 0.5 to 1.75 of the capacitance at code 6. Cf and the injection
   capacitor are 5 and 4 units of one 49 fF capacitor, so the drawn injection capacitor is about 207 fF at tt (218
   fF with the inj net's wiring). The benches measure it at each corner and step it by 30 fC over its value. The
   switches are lvt transmission gates with their wells on vdda and their bodies on vss, 8, 4, 2 and 1 um wide from
   bit 0 to bit 3 so that each on-resistance scales with its segment, each with a full-size dummy driven in
   antiphase on its far side. The target count is 30. Reset holds code 15, so that no open unit can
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

Op-amp
   The pair (W=280 L=0.7) has its wells on its tail. With the wells on vdda, the body effect coupled vdda into the
   shaper's inverting input through the pair's gate, which the bridging capacitor turned into half a millivolt on
   LG per millivolt of supply near 6 MHz (DR37). The pair drains' junctions then load the tail, which follows the
   input, so the compensation is 0.81 pF and 1.7 kOhm.

Comparator
   The amplifier follows HG onto the 1 pF sampling capacitor while sample is high, which stores its own offset,
   and two inverters follow. The capacitor's bottom plate steps from vss to vthstep, not from vref to vref plus a
   step, so that no reference carries its charge.

Baseline holder
   The pseudo-resistor's gate follows HG through the replica's gate capacitance rather than through a source
   follower, which does not fit between 0.2 and 0.5 V. A clamp limits the reverse current at start-up, and an
   80 kHz output filter keeps the integrator amplifier's noise off vplus. Cint is 2.2 pF. An 85 kHz filter (930
   kOhm and 2 pF) sits ahead of the pseudo-resistor and its replica, so that a test pulse's return edge, which
   holds HG at ground for a few hundred ns, moves their terminal by tens of mV only and the gate stays inside the
   clamp (DR26). The filter costs the holder its rate behaviour (DR36).

Bias
   vthstep is a 71 mV step above vss, 14% of the calibration pulse, from 100 uA into 0.71 kOhm with 5 pF. The NMOS
   units inside the block are W=40 L=10 (the same W/L as the blocks' W=4 L=1 unit), because their 1/f noise
   reached HG through vref and the baseline holder. No other block uses vbn or vbnc. The vbpc diode is 1/8 of a
   unit, the vref string's PMOS pair is low-threshold, and the PMOS reference's sink takes its cascode gate from a
   tap 3.5 kOhm below iref, each to keep its sink out of triode at 1.6 V and 0 C (DR28).

Decoupling
   The channel carries 84 pF of thin-oxide gate capacitance on vdda and 17 pF on vddd (12,000 um2 of gate), and
   none on vin_ref, where it would hand vss's signal currents to the input device's source.

Calibration
   The threshold is 71 mV, about 14% of the calibration pulse at tt, not 40%. At 40% the pulse's amplitude, which
   falls as the shaper slows, nearly cancelled the widening of the pulse, and the count moved one cycle for two
   codes. The threshold follows the resistor corner, which offsets the wider pulse of the high-passive corners
   for its peaking time. The target count of 30 and the threshold were placed from channel runs at the twelve
   crossings of supply, temperature and transistor corner with its own passives (doc/attempts/peaking_hot_1.rst
   to peaking_hot_3.rst, and Peaking-time budget below). Reset holds the arrays at code 15 with sample low.
   The search sets code 8 on its first cycle and then waits 48 cycles with sample high before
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
     - The bottom plate steps between vss and a 1 kOhm (now 0.71 kOhm), 5 pF vthstep.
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
   * - opamp
     - The pair's wells on vdda coupled vdda into the shaper's inverting input through the body effect, 0.24 to 0.28
       fC/mV at HG.
     - Wells on the tail.
   * - opamp
     - With the wells on the tail and the wiring estimates, the shaper loop at code 14 kept 44.8 degrees at ff_hot.
     - Compensation of 0.81 pF and 1.7 kOhm (58.4 degrees).
   * - opamp
     - The tail was 6 mV over saturation at sf, 1.6 V and 0 C, with the W=200 L=1 pair's Vsg at the shaper's 0.75 V
       input.
     - W=280 L=0.7 with the wells on the tail (97 mV). W=400 L=0.5 left the gain stage's pair 43 mV at ff_hot.
   * - bias
     - MN9 in triode, because MP7 at 1/12 of a unit put vbpc at 0.12 V at ss_cold. At 1/6 the calibration charge fell
       1.3% at ss_cold and the model's code moved.
     - MP7 at 1/8.
   * - bias
     - MN8 in triode, because a standard-threshold diode took 1.29 V at 1.6 V and 0 C.
     - Low-threshold MP5 and MP6.
   * - bias
     - MN4 had 30 mV at sf.
     - Its gate on a tap 35 mV below iref.
   * - comparator
     - The vstep gate capacitor sat below threshold and gave about 1 pF, not 3 pF.
     - A 3 pF MIM capacitor.
   * - blh
     - The replica's gate-to-well capacitance pulled the pseudo-resistor's gate with HG to ground on a test pulse's
       return edge, and the nA clamp could not resupply the charge (+24.5 mV at ff_hot after -300 fC).
     - An 85 kHz input filter ahead of the pseudo-resistor and its replica.
   * - blh
     - An active one-sided clamp of the input to vref gave returns near 0.06 mV but held the input during start-up,
       when HG sits at ground for milliseconds, and settling took about 9 ms at tt.
     - Dropped.
   * - blh
     - The input pair was in triode at ff_hot, the standard-threshold mirror's gate at 0.80 V.
     - Mirror at W/L 2.
   * - preamp
     - The trim switches' wells on fb were forward-biased at large charge, and the switches opened at a low output.
     - Transmission gates with wells on vdda and bodies on vss.
   * - preamp
     - Equal 2 um switches with their wells on vdda gave code steps of 0.74 to 1.39 of their weight at ss_cold.
     - Widths binary with the segments.
   * - preamp
     - The first transmission gates (16, 8, 4 and 2 um, half-size dummies) left up to 7.3 mV on HG when the
       comparator sampled its baseline after a code step, and ff_hot calibrated to 15 on the schematic.
     - 8, 4, 2 and 1 um with full-size dummies (at most 3 mV).
   * - preamp layout
     - A t4 riser clashed with the array's in drop, so the script wrote no layout.
     - The switch rows start at x = 171.8.
   * - benches
     - With 1 nH bond wires every bench followed their undamped gigahertz resonance, and the channel bench took 2.7
       times as long.
     - 2 Ohm across each wire's inductance (DR35).
   * - benches
     - At the default reltol of 1e-3 the channel bench's HG baseline wandered by about 0.5 mV.
     - reltol 2e-4 in the channel bench.
   * - benches
     - A ``meas`` window past the end of a run returns 0 without an error.
     - Each measure checks its windows.
   * - benches
     - The vref buffer's loop gain taken from its closed-loop response read about 10 degrees high.
     - A Tian probe in a copy of the netlist opened at the buffer's inverting input.
   * - model
     - The gain stage's fit to 20 MHz found no two real poles at ff_hot once the op-amp's compensation grew.
     - Fit to 10 MHz.
   * - model
     - With the holder's input filter, its slope over the first microsecond of a step read negative at ss_cold.
     - Slope taken from 10 to 20 us after the step.
   * - channel
     - Once the op-amps' compensation grew to 0.81 pF and the wiring estimates went in, the calibration's target
       count sat at a longer pulse: 72.1, 74.7 and 73.6 ns at tt, ss_cold and ff_hot (codes 5, 1 and 13), and the
       gains per charge at the input put LG at 2.23 mV/fC at tt, with one mismatch sample at 2.25.
     - See the next three rows.
   * - shaper
     - Ra 4% longer for a lower LG raised the calibrated peaking time at ss_cold to 75.7 ns, since Ra also sets the
       shaper's omega0 and Q; a smaller gain-stage roll-off capacitor (0.3 pF) raised it to 77.1 ns.
     - Ra with a shunt Rsh to vplus, a Thevenin pair with the old source impedance, so only K falls.
   * - bias, capdac
     - A lower target alone would have put ss_cold at code 0: its calibration sits between eight and nine array
       units, and with eight fixed units code 1 is nine, 75.4 ns.
     - Seven fixed units and vthstep lowered from 100 to 89 mV (noise-bench codes with seven fixed units and
       vthstep 10%, 20% and 30% lower: ss_cold at code 1, 0 and 0).
   * - benches
     - The clean-clone CI run of 19055f5 took 157.5 core-minutes, over 150: the noise and supply benches ran the
       same calibration, about 205 s a corner each.
     - The supply decks run inside the noise bench after its ENC run (137.9 core-minutes at ff4dcd2).
   * - benches
     - Four crossings and eight mismatch samples at once on 8 cores: the channel bench passed signoff's 30-minute
       time-out at three crossings and in eight samples.
     - Those channel runs again alone, and a 10-seed mismatch run beside them with eight processes in all.
   * - blh
     - Mismatch sample 6 stops ngspice: the kit's draw gives XMB, 16 fingers of 0.42 um, a negative Pclm, which
       BSIM4's parameter check treats as fatal.
     - Not yet mended; wider fingers for XMB are the likely fix (signoff/pending).
   * - channel
     - At ff, 2.0 V, 70 C with high passives the calibration ended at code 1 with 77.1 ns, and at ss, 1.6 V, 70 C
       with high passives at code 1 with 76.5 ns: at a held code the peak moves about 5.8% later from 0 to 70 C
       while the time over threshold stays, and eight array units are slow there.
     - Six fixed units, vthstep 71 mV and a target count of 30, with K lowered to 0.85 (the next two rows, and
       Peaking-time budget below).
   * - capdac, bias
     - Six fixed units, vthstep 75 mV and a target of 30 alone raised HG to 11.23 and LG to 2.242 mV/fC at ff_hot,
       which now calibrates to a shorter pulse with Rf one unit longer for each array setting.
     - The shaper's Thevenin pair from 0.925 to 0.888 of pre, K from 0.89 to 0.85 (doc/attempts/peaking_hot_1.rst).
   * - bias
     - With vthstep at 75 mV the logic bench failed at ff_hot: the model's count is 31 at code 12 and 30 at
       code 13, so the search cleared code 12 and ended on 11, two steps from the code that counts the target.
     - vthstep 71 mV, where the counts there rise with the code (doc/attempts/peaking_hot_2.rst).
   * - benches
     - Seven or eight channel benches at once on 8 cores: some passed signoff's 30-minute time-out at the fast
       corners.
     - At most six at once, and four in ``make peaking-crossings``.
   * - channel
     - After the peaking repair, ff, 2.0 V, 70 C with high passives calibrates to code 0, six array units, below
       the project's 1 to 14, and its ENC is 1344 e-: the count at seven units is above the target there.
     - Not yet mended (Crossings below, signoff/pending).
   * - benches
     - With signoff/slow_hot.toml beside the channel's configuration, the ``.ci/run`` of commit 076ecd5 took 35
       min 41 s and 214.6 core-minutes, and that of e091104 42 min 4 s and 257.5, over CI's 30-minute aim and
       the architecture's 200 core-minutes.
     - Not yet mended (Run time below, signoff/pending).

Supply rejection
----------------

The supply measures run in the noise bench (benches/noise.tcl, with benches/supply_frontend.spice and its shared
measures supply_step.control and supply_ac.control), which calibrates the channel once and then holds the front end
at the code found, first for the ENC and then for the supply pins, with the logic idle as it is after calibration.
It measures the HG gain for a 30 fC detector charge, steps each supply pin in turn by 1 mV with 1 ns edges against
the bench ground, and sweeps each pin from 10 kHz to 100 MHz. HG is read against the chip's vss under its load, and
each excursion or transfer is divided by the gain, so every figure is the charge at the input that would move HG as
much. Figures from the noise bench in the ``.ci/run`` of commit 076ecd5 with the extracted preamplifier, in
fC/mV, step and sweep:

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - ss_cold
     - ff_hot
     - Goal
   * - vdda
     - 0.037, 0.052
     - 0.027, 0.034
     - 0.051, 0.073
     - 0.1
   * - vddd
     - 0.002, 0.004
     - 0.003, 0.004
     - 0.002, 0.003
     - 0.1
   * - vss
     - 0.89, 1.05
     - 0.92, 1.06
     - 0.84, 0.99
     - 0.1 (unmet)
   * - vin_ref
     - 1.13, 1.40
     - 1.18, 1.43
     - 1.06, 1.32
     - 0.1 (unmet)

Before the vin_ref pin, a 1 mV step on vdda gave about 6 fC. With the pin alone, vdda still gave 0.15 to 0.28
fC/mV through the op-amp pair's body effect, which the wells on the tail removed (DR37).

vss and vin_ref stay unmet after three attempts, each recorded in doc/attempts/. A step between the two moves the
input node, and with it the preamplifier's output, against the shaper's inputs, which are referred to vss. At the
shaper the step is a level change of pre, whose high-frequency part cannot be told from a charge of Cf times the
step (0.27 fC/mV), whatever filter follows pre, and whose low-frequency part passes the shaper and gain stage with a
gain near 5 until the baseline holder removes it about 100 us later (0.5 fC/mV). The input node's other capacitances
(the injection capacitor's return, the input trace, the input device's drain overlap, Rf's body) add the rest. The
attempts, the second and third in scratch decks on the schematic at tt with the tree as it stood before the headroom
changes, none of them committed:

1. The vin_ref pin for the input device's source and well, with the detector returned to it (the design as
   built): the figures above.
2. The input node's other capacitances returned to vin_ref (the injection source, the input trace and Rf's body
   terminal): the largest vin_ref transfer fell from 22.7 to 17.2 dB, about 0.7 fC/mV, with the dc path unchanged
   at 14.3 dB.
3. The baseline holder's output filter split between vss and vin_ref (5, 7 and 9 pF of its 14 pF), so that vplus
   follows vin_ref in band: the transfer fell to 1 to 6 dB between 200 kHz and 1 MHz but rose to 15.8 to 19.8 dB
   near 8 MHz, where the shaper's response to vplus and to pre differ.

Meeting 0.1 fC/mV on these pins needs the shaper and gain stage to take pre against a copy of the input node's level
rather than against vss, a pseudo-differential chain: a matched network with three more capacitor arrays on the
shaper's non-inverting side, a buffered replica of the input level that the baseline holder trims instead of
vplus, and a gain stage that subtracts that level. By the noise listing at tt the second Rb alone adds about 14% to
the HG noise power, about 7% to the ENC. That is a change of architecture, which needs its own review before it is
built, so the rows stay open in signoff/pending.

Wiring estimates
----------------

The schematic blocks carry estimated wiring on every internal net, sized from the capacitance-only extraction of
the drawn preamplifier. There, two-terminal joints between resistor units carry about 1.2 fF, local nets with a
track to a port 9.4 fF (median; about 5 fF plus 1.2 fF per finger), nets between device groups 19.5 fF (median;
about 0.22 fF per um routed), and nets on the 44 to 62-finger devices 108 to 212 fF, which follow their width
(fold, 570 um of device on it, has 212 fF). The estimate for a net is therefore 5 fF plus 0.35 fF per um of device
width on it, 1 fF more for each resistor or capacitor end, and 1.2 fF for a joint between resistors. The nets
between blocks keep the estimates of the parent netlists. The largest are the op-amp's tail (257 fF), its two
mirror nodes (153 and 145 fF) and the bias block's vthstep source (117 fF).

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
     - 6.1% at ss, 3.9% at tt, 2.4% at ff
     - Half a step of (6 + code), about 0.85 of it in peaking time, at the codes the corners land on (1, 5 and 11
       to 13). The search keeps the largest code whose count does not exceed the target, so the calibrated
       peaking time lies up to one step below the time at which the count would meet the target.
   * - Count step
     - 2.4%
     - Half of 5 ns of time over threshold, which moves the peaking time 0.68 times as much. At the low end of the
       array one code moves the count by about one, so the larger of this and the code step applies.
   * - Temperature
     - 6% from 0 to 70 C
     - At a held code the peak moves later as the amplifiers lose bandwidth when hot, while the tail shortens and
       the count stays within 1 ns. The count does not see it, so the target is placed for the hot end to stay
       inside the row with the cold end a step lower (doc/attempts/peaking_hot_1.rst).
   * - Switch kick
     - about 1%
     - All four Rf switches and the arrays switching at once moved HG by 10 mV (about 1 fC). A search step
       switches one to three of them, and the comparator stores most of it with the baseline.
   * - Offsets
     - under 0.5%
     - The comparator samples the settled baseline in every trial and stores its own offset (sigma 0.43 mV). The
       baseline moves under 1 mV over the calibration, at 0.25 ns of peaking per mV.
   * - Shape and threshold
     - about 2%
     - The high-passive corners' pulses are wider for their peaking time (their longer RfCf). vthstep follows the
       resistor corner, which offsets most of it, and at 71 mV a lower threshold lengthens the count most for the
       widest pulses. The share of Rf in the trim keeps the count following the peaking time from code to code.

The terms do not reach their worst together: the slow corners land on the largest step but a step below their
target, and temperature moves every corner the same way. The channel bench at the twelve crossings of 1.6 and 2.0
V, 0 and 70 C and each transistor corner with its own passives gives 67.1 to 73.1 ns (``make peaking-crossings``
on the tree of commit 076ecd5 and the ``.ci/run`` of that commit), within 4.5% of 70 ns (Crossings below).

Crossings
---------

``make peaking-crossings`` runs the channel bench at the eight crossings of 1.6 and 2.0 V, 0 and 70 C and each
transistor corner with its own passives that CI does not run; CI runs the other four. On the tree of commit
076ecd5 they calibrate to codes 5 at tt, 1 at ss and 11 to 13 at ff, and HG peaks 67.1 to 73.1 ns after the
charge, the longest at ss, 1.6 V, 70 C and the tt crossings 67.1 ns cold and 70.8 to 71.2 ns hot at the same code.
HG is 9.92 to 10.75 and LG 2.01 to 2.15 mV/fC, and every other row of the channel bench is met. The datasheet
lists each crossing.

At ff, 2.0 V, 70 C with high passives the channel and noise benches (``signoff sim benches/crossings.toml channel
noise --corner ff_hot_high``, same tree) calibrate to code 0, six array units, with 69.6 ns. Code 0 is outside the
project's 1 to 14, so the array has no code left below it there, and the ENC at that code is 1344 e-, against 1263
e- at code 1 before the peaking repair. The repair shortened the calibrated shaping at every corner (ss_cold from
eight array units to seven, tt from twelve to eleven, ff_hot from twenty to seventeen), and at this crossing from
eight units to six, the array's floor: its search found the count at seven units above the target. Both stand in
signoff/pending; a target that follows the passive corner or a finer low end of the array would serve, and
neither is built.

``make crossings`` runs the loop benches, the margin bench, the noise bench and the channel bench at four
crossings of transistors, supply and passives, from benches/crossings.toml, which adds them as corners to
signoff/laishape.toml, and the margin and loop benches at sf and fs, 1.6 V and 0 C. It was last run at commit
ff4dcd2, on the design before the peaking repair, and not since; the datasheet lists its figures as of that design.
Two of its misses stand in signoff/pending as figures of that design:

- ss, 1.6 V, 0 C, low passives: the baseline holder's replica sink XMC has 13.7 mV over its Vdsat. It carries
  about 0.5 nA in weak inversion, and its drain, the pseudo-resistor's gate, sits one low-threshold PMOS Vgs below
  the filtered HG.
- sf, 1.6 V, 0 C: the bias block's MN9 has 28.8 mV.

At that commit the peaking time at ff, 2.0 V, 70 C with high passives was 77.1 ns at code 1 and the ENC 1263 e-;
the runs above supersede both. The four crossings ran at once with the 30-seed mismatch run beside them, and the
channel bench timed out after 30 minutes at three of them; it was run again alone there. The mismatch run lost its
first eight samples to the same time-out and was stopped (Mismatch below).

Before the trim included Rf, the same crossings ended at code 0 or 15, with 64.43 ns at ss and low passives and an
LG gain of 2.25 mV/fC at ff with high passives.

Mismatch
--------

``make peaking-mismatch`` runs the channel bench over the fixed mismatch seeds at tt (benches/mismatch.toml, with
the extracted preamplifier). signoff sim judges each row on its worst sample, and benches/mismatch.tcl then
prints the figures of every sample as a table. It was last run at commit ff4dcd2, on the design before the
peaking repair, and not since. At that commit a 30-seed run beside the crossings lost its
first eight samples to signoff's 30-minute time-out and was stopped; a run of the first 10 seeds followed. Its
samples 1 to 5 and 7 to 10 met every row of the channel bench (peaking 70.61 to 73.36 ns, HG 10.32 to 10.74 and
LG 2.057 to 2.153 mV/fC, codes 5 and 6). Sample 6 did not run: the kit's mismatch draw gave the baseline holder's XMB,
whose 16 fingers are 0.42 um wide, a negative Pclm, and BSIM4's parameter check stopped ngspice. Wider fingers
for XMB would keep its draws inside the model's range; that is not built, and the sample stands in
signoff/pending with the 30-seed run.

Headroom
--------

The margin bench (benches/margin.sp with benches/margin.tcl) takes the operating point of the front end at code 6
with every loop closed, the comparator sampling and the injection idle. It lists the devices named in the deck for
each block (every device of the op-amps and of the bias block, the comparator's amplifier while it follows HG, the
baseline holder's integrator with its replica source and sink, and the calibration source's source and dump
cascode) and every device of the extracted preamplifier that carries more than 1 uA (97 devices), and prints the
smallest Vds over Vdsat of each block and of all. Figures in mV from ``signoff sim`` at commit 19055f5, before
the peaking repair; the ``.ci/run`` of commit 076ecd5 gives the same smallest figures, 102.7, 53.6 and 73.8 mV at
the bias block, and 154.7, 155.2 and 119.9 mV at the preamplifier. The project row is at least 50 mV at every
corner.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - preamp
     - 154.8
     - 155.2
     - 117.5
   * - shaper op-amp
     - 332.9
     - 132.1
     - 327.6
   * - gain op-amp
     - 295.9
     - 317.6
     - 106.5
   * - vref buffer
     - 296.1
     - 317.3
     - 106.9
   * - comparator
     - 292.4
     - 188.0
     - 139.0
   * - baseline holder
     - 233.7
     - 113.8
     - 117.6
   * - bias
     - 102.7
     - 53.6
     - 73.8
   * - calinj
     - 123.5
     - 96.1
     - 147.2
   * - smallest
     - 102.7
     - 53.6
     - 73.8

The crossings run the same bench, with the sf and fs corners at 1.6 V and 0 C added for it (Crossings below).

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

Wall time of each bench in the ``.ci/run`` of commit 19055f5 on a fresh clone with an empty HOME, from its run
folders' file times, with signoff running eight benches at a time on 8 cores (one ngspice thread each): channel
1008 to 1126 s a corner, linearity 703 to 809 s, powerup 562 to 643 s, noise 218 to 235 s, supply 218 to 226 s,
flow 106 s on two threads, model 53 to 58 s, logic 43 s, each loop bench 7 to 11 s, and each of the baseline
bench's 30 samples about 7 s. The noise and supply benches each spent about 205 s of that in the same calibration
run. Alone at tt with ``signoff sim`` the channel bench took about 840 to 900 s.

That run took 23 min 42 s and 157.5 core-minutes (156.0 user and 1.5 system, from ``time``), and exited 0. It was
over the budget of 150 core-minutes, so the supply decks moved into the noise bench, which runs one calibration for
both. The ``.ci/run`` of commit ff4dcd2, on a fresh clone beside the project (so that ../shared/lock was
read) with an empty HOME, took 22 min 30 s and 137.9 core-minutes (136.7 user and 1.3 system) and exited 0: the
channel's configuration ended SIGNOFF OPEN (38 of 42 rows, the four open ones the vss and vin_ref supply rows in
signoff/pending, and 3 of 3 faults) in 1202 s of rows and 125 s of faults, and the preamplifier's SIGNOFF PASS. The
run of 19055f5 was on a clone in /tmp, where ../shared/lock does not exist, so its lock check read N/A.

The ``.ci/run`` of commit 076ecd5, on a fresh clone beside the project with an empty HOME, took 35 min 41 s and
214.6 core-minutes (212.7 user and 1.9 system) and exited 0. ``make peaking-crossings`` ran beside it, four
processes, for its last seven minutes. The channel's configuration ended SIGNOFF OPEN (38 of 42 rows, 3 of 3
faults) in 1979 s of rows and 145 s of faults, the preamplifier's SIGNOFF PASS, and signoff/slow_hot.toml SIGNOFF
PASS in 1276 s, its two channel benches running two at a time beside the channel's configuration. That is over
the 30 minutes that CI aims at and over the 200 core-minutes that the architecture holds CI's CPU time under for a
two-core machine (signoff/pending). The two slow-hot channel benches add about 43 core-minutes (1276 s on two
processes), and the channel's configuration ran slower beside them on all eight cores (1979 s of rows against
1202 s at ff4dcd2). The ``.ci/run`` of commit e091104, whose circuits are those of 076ecd5, on a fresh clone beside
the project with nothing else running, took 42 min 4 s and 257.5 core-minutes (255.2 user and 2.3 system) and
exited 0 with the same verdicts: 2366 s of the channel's rows, 143 s of its faults and 1540 s of the slow-hot
configuration. The same work took a fifth more CPU time in the second run.

The baseline bench runs 30 mismatch samples of a 300 ns transient. The powerup bench keeps the clock static with
reset held until 100 ns before the first release and bounds its step to 100 ns, as DR7 asks, and the baseline
bench holds reset throughout.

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
       the shaper at the same code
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
     - H = b0 + b1 s - c1 s H - c2 s^2 H, up to 10 MHz, above which the op-amp's own roll-off at ff_hot no longer
       looks like two real poles
   * - lg_base, lg_low, lg_high, hg_base, hg_low, hg_high
     - the same deck: operating point, then steps of -1.5 V and +1 V at the shaper input
     -
   * - blh_rate, blh_filter
     - benches/model_blh.spice: AC at the sense input, the holder driving the real shaper and gain stage at code 8
     - Im(1/H) of the integrator against w, Im of its output filter's inverse against w, up to 10 kHz
   * - blh_fall_limit, blh_rise_limit
     - the same deck: integrator slope from 10 to 20 us after a 0.3 V step up and down, after its input filter has
       settled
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
at the input (DR20). The channel bench calibrates to codes 5, 1 and 11 at tt, ss_cold and ff_hot in the
``.ci/run`` of commit 076ecd5. The datasheet lists the figures at each corner.

The model bench takes about 46 s of CPU per corner, of which the transistor front end takes 16 s, and one model run
takes 1.8 s.

The model holds no noise, no charge kick at a code change and no slewing. Its outputs clip at ranges found at dc and
it does not model the preamplifier's recovery from saturation, so lg_recovery comes from a linear tail after a
clipped peak. In the ``.ci/run`` of commit 076ecd5 the model calibrates to the same code as the transistor
channel at each of the three corners. The agreement row is judged at the model's own code, with the transistors
run at that code.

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
60 cycles after the injection. The best codes are those whose count is nearest cal_ctrl's target, 30.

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
     - 5
     - 5 (count 30)
   * - ss_cold
     - 1
     - 0 and 1 (count 30)
   * - ff_hot
     - 11
     - 11 (count 30)

The planted fault tests/faults/cal_ctrl_search_sign.patch turns the search's comparison round, so that a count
above the target keeps the trial bit. Applied to a copy of the current RTL, it raised the logic bench
from 0 to 58 failures, with cal_fault at the end of every plain calibration.
