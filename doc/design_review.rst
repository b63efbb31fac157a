Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported faults that they could show. Each
finding below was checked by recomputing it, and the architecture was changed as shown. No requirement was eased.
DR9 to DR18 come from a second reading of the plan and the specification, from the channel as first built, and
from a review of the trim and preamplifier change by a reviewer who had no part in it. DR19 to DR22 were found
while the real-number model, its logic bench and the flow of cal_ctrl were built. DR23 to DR34 come from a review
of the signed-off channel by two reviewers who had no part in it (one running operating points and pulses on the
schematic, one reading the CI log), and from a review of the plan for the channel in a chip's surroundings. DR35 to
DR38 were found while those repairs were built, and DR39 and DR40 by reading the documents against the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - RfCf moves with the passive corner, so 70 ns needs the shaper constant at 1.41 of nominal at ff_hot and
       0.73 at ss_cold (0.69 to 1.49 at the crossings). A 0.70 to 1.30 array ran out at both ends.
     - blocker
     - Fixed part of 0.62 C and units of 0.066 C, covering 0.62 to 1.61. Codes 0 and 15 are no fault by
       themselves; the check trial catches a code out of range.
     - channel bench, ``peaking_ns`` and the final code at every corner, and ``make crossings``.
   * - DR2
     - At a fixed peaking time the gain varies as Rf^a Cf^(a-1), with a = 1.0 at RfCf = 35 ns, so HG followed
       Rf down to 8.6 mV/fC at ff_hot.
     - blocker
     - RfCf near 55 ns (Rf about 220 kOhm, Cf 250 fF), shaper constant near 28 ns and K = 1.25, so a = 0.76.
     - channel bench, ``hg_gain_mv_fc`` and ``lg_gain_mv_fc`` at every corner, and ``make crossings``.
   * - DR3
     - With the pseudo-resistor's gate at a fixed bias, the 500 mV calibration pulse raised its Vsg by 500 mV,
       the integrator stepped by hundreds of mV after the first trial and calibration ended in a fault.
     - blocker
     - The pseudo-resistor's gate follows HG through a source follower, so its current saturates at the bias
       current during a pulse.
     - channel bench, ``cal_shift_mv`` and ``overload_shift_mv`` (held under 1 mV) and the calibration
       converging at every corner.
   * - DR4
     - Rint of 1 TOhm: one drain junction on the summing node leaked 66 to 100 mV of offset at 70 C, gmin was as
       large as 1/Rint, and Rint's noise reached HG as 6.4 mV rms.
     - blocker
     - Rint near 1 GOhm at about 25 pA, Cint about 1.1 pF, the n-well tied to the HG side and no other junction
       on the summing node.
     - baseline bench over 30 seeds, powerup bench at ff_hot, noise bench integrated from 1 kHz.
   * - DR5
     - The time over threshold moves about 0.6 ns per mV of threshold, so a 15 mV baseline offset moved the
       trimmed peaking time by about 8%, unseen by a corner run without mismatch.
     - major
     - The comparator samples the settled HG baseline in every trial and adds vthstep. The step was built as 0.1 V,
       20% of the calibration pulse (now 71 mV, 14%), rather than 40%, because at 40% the count hardly followed the
       code (see the design notes).
     - channel bench at every corner, and the 30-seed peaking-time spread of ``make peaking-mismatch``.
   * - DR6
     - The 4:1 gain divider returned its signal current into the vref tap, whose 36 to 50 kOhm source impedance
       cut the HG gain by about 20% and carried the signal to the comparator and the baseline holder.
     - major
     - The divider returns to vrefbuf, a unity-gain buffer of vref.
     - channel bench ``hg_gain_mv_fc``, linearity bench ``hg_inl_pct``.
   * - DR7
     - A 5 ms power-up transient with the 200 MHz clock running needs over 4x10^6 time steps.
     - blocker
     - The powerup and baseline benches keep the clock static with reset held, and bound the time step.
     - the CPU time of the whole CI run, measured on a clean clone and recorded in the design notes.
   * - DR8
     - One repeat per trial allowed eight trials (4 us), and a 5 fC hit 150 ns after the injection could clear the
       MSB wrongly with no repeat.
     - minor
     - 80-cycle trials, four search trials and one check trial that must count within 2 of the target, one repeat
       per calibration. The worst case was 2.42 us, and is 2.65 us since the wait of DR19.
     - ``make test-logic``: a hit during the search ends in cal_fault after one repeat, a hit during the check
       trial is repeated and passes, both within 3 us; channel bench ``cal_done_us`` at every corner.
   * - DR9
     - The calibration trimmed only the shaper, while the time over threshold follows the preamplifier's untrimmed
       RfCf tail more than the shaper. At ss_cold and ff_hot the search ended at code 0 and 15 with cal_fault low,
       and at the crossings the peaking time reached 64.43 ns and the LG gain 2.25 mV/fC. A wider array alone moved
       the calibrated peaking time at ss_cold to 63.5 ns and its LG gain to 2.30 mV/fC.
     - blocker
     - The code trims Rf too. Rf is R1 in parallel with R2, whose binary segments follow the arrays, so RfCf moves
       by about 0.3 of the shaper's relative step. The arrays are 6 fixed and 15 switched units of one 46.8 fF
       capacitor. The channel bench's fault flag has a row (at most 0) and its code a row (1 to 14) at every corner.
     - channel bench ``peaking_ns``, ``code`` and ``fault`` at every corner, ``make crossings``.
   * - DR10
     - Reset could be released before the HG baseline had settled, and no bench calibrated after a supply ramp.
       Such a bench found that the open units of the grounded arrays charged up during the ramp and kicked HG by up
       to 420 mV when first switched in, so the first calibration picked code 7 against 5 after a second reset.
     - major
     - rst_n must stay low for 5 ms after the supply is valid. Reset holds every array unit switched in (code 15).
       The powerup bench releases reset at 5.5 ms and again after a second reset, and compares the two codes.
     - powerup bench ``code_difference`` and ``powerup_fault`` at every corner.
   * - DR11
     - A signed baseline figure passed its max with any negative offset. The INL's full-scale divisor could also be
       negative, so a falling output gave a negative INL.
     - major
     - Every figure that could pass by its sign is a magnitude per sample. The INL divides by the magnitude of the
       full scale.
     - ``make test-measures``: a case with a negative error larger than the positive one, and an inverted output.
   * - DR12
     - Baseline and comparator offsets were missing from the peaking-time budget, and the corner runs carry no
       mismatch.
     - major
     - The comparator samples the settled baseline in every trial and stores its own offset, so only the drift
       within a trial remains (0.25 ns of peaking per mV). The budget is in the design notes, and
       ``make peaking-mismatch`` runs the channel bench over the 30 seeds.
     - ``make peaking-mismatch``, recorded in the design notes.
   * - DR13
     - The threshold (100 uA into res_high_po) and the calibration pulse (a fixed charge on Cf) do not track, so the
       threshold runs from 14% to 26% of the pulse over the corners.
     - blocker
     - The share of Rf in the trim was chosen where the threshold's resistor corner and the pulse-shape change
       cancel, which a sweep of that share at each corner located (design notes).
     - channel bench ``peaking_ns`` at every corner, ``make crossings``.
   * - DR14
     - Rf bypass switches at the input node see 0.95 V of gate drive at ss and 1.6 V, so their on-resistance made
       the trim non-monotonic, and a switch with a low enough on-resistance would kick tens of fC into the input.
     - blocker
     - The switched segments are in R2, which lies in parallel with R1, so a switch's on-resistance counts at about
       a sixth. They sit at the output end, in one n-well on fb, with half-size dummies from the inverted code.
     - channel bench at every corner, ``cal_shift_mv``.
   * - DR15
     - The peaking budget left out the count's 5 ns step and the switches' kick, which lands at the end of the
       sample phase.
     - major
     - The budget was recomputed with simulated figures, and the target count of 30 was placed from the channel
       runs at each corner.
     - channel bench at every corner, ``make peaking-mismatch``.
   * - DR16
     - Cf moves by about 13% with the capacitor corner, not 7.7%. The claim that the bench hides this does not hold,
       because the channel bench measures the injected charge from the source current.
     - minor
     - Cf and the injection capacitor are one 53 fF unit, and the datasheet gives the gain per measured charge.
     - channel bench ``hg_gain_mv_fc`` and ``charge_fc`` at every corner.
   * - DR17
     - The preamplifier folded the input current into a PMOS diode, with no common-gate device in the signal path.
     - major
     - Folded cascode restored with local gate references, a mirror to keep the amplifier inverting, and a cascoded
       load.
     - preamp_loop at every corner and crossing, design notes.
   * - DR18
     - The powerup bench measured settling against HG's own final value, while the row asks for HG within 15 mV of
       vref.
     - minor
     - The bench measures against vref in the same run.
     - powerup bench ``settle_ms`` at every corner.
   * - DR19
     - A 20 ns reset 100 ns after the third injection of a search ended in cal_fault with code 8 at tt and
       ss_cold on the model. The new search sampled its first threshold on the tail of the aborted pulse (0.557 V
       against a 0.496 V baseline at tt).
     - major
     - cal_ctrl waits 48 cycles (240 ns) with sample high after every reset release, so a calibration takes
       2.25 us, or 2.65 us with the repeat. The channel bench's test pulses moved 0.3 us later to leave room for
       the repeat.
     - logic bench, the resets during a search and at the end of an injection at each parameter set. Channel
       bench ``cal_done_us`` at every corner.
   * - DR20
     - The channel and linearity benches take the charge from the injection source's current, which also charges
       the extracted inj net (about 11 fF of 218 fF at tt). The gain per charge at the input is about 5% above
       the printed gain, near 10.9 mV/fC at ff_hot.
     - minor
     - At first none, because a deck that runs the logic allows one analysis. That reason did not hold: the
       channel and linearity benches now measure Cinj in a run of their own first (DR29).
     - channel bench ``charge_fc`` and ``source_charge_fc``, model bench ``inject_cap_ff`` at every corner.
   * - DR21
     - The model calibrates one code above the transistors at tt and ff_hot (6 against 5, 13 against 12). Since
       the changes of DR23 to DR37 it calibrated one code below them at ff_hot (12 against 13); at commit 076ecd5 it
       calibrates to the same code at all three corners (5, 1 and 11).
     - minor
     - None in the model. The count at the boundary between two codes differs by about one cycle, the agreement
       row compares both at the model's code, and the logic bench accepts a code within one step of the model's
       best.
     - model bench ``code`` against the channel bench's code at every corner.
   * - DR22
     - Yosys maps the clock gate to a plain latch and an AND rather than the kit's integrated clock-gating cell.
     - minor
     - None. OpenSTA checks the gating at the AND at both corners and meets it, and a kit cell in the RTL would
       need its own model in Icarus and in the channel's d_cosim runs.
     - flow bench ``setup_slack_ns`` and ``hold_slack_ns``.
   * - DR23
     - The input device's source sat on vdda and the detector returned to vss, so the virtual ground followed vdda.
       A 1 mV step on vdda moved HG by 63 to 68 mV (about 6 fC), and the gain from vdda to HG peaked at +39 dB
       near 4.5 MHz. No bench moved a supply.
     - major
     - The input device has a pad of its own (vin_ref) that the detector returns to. Every supply pin, the ground
       pin included, has a 1 nH and 0.5 Ohm bond wire in the benches, and the channel carries 101 pF of MOS
       decoupling. The op-amp pair's wells sit on its tail (DR37). vdda is then at most 0.072 fC/mV and vddd
       0.004 fC/mV. The vss and vin_ref rows stay unmet after three attempts (design notes).
     - noise bench's supply run, step and sweep on every pin at every corner; signoff/pending for vss and vin_ref.
   * - DR24
     - A cascoded current source under the input device's source, decoupled to vss, makes its transconductance
       gm sC/(gm + sC), with a corner near 5 MHz for 100 pF, so the loop loses gain in band and at dc.
     - blocker
     - Dropped in favour of the vin_ref pad.
     - supply, noise and channel benches at every corner.
   * - DR25
     - With vss behind a bond wire and the detector returned to the board, a 1 mV step on vss injects (5 + 0.22)
       pF times 1 mV, and an aggressor's output current through the vss wire reaches every input.
     - blocker
     - The detector returns to vin_ref's pad, and the noise bench's supply run steps vss and vin_ref against the
       bench ground like the other pins. The remaining path through the preamplifier's output level is DR23's open
       item.
     - noise bench's supply run on every pin.
   * - DR26
     - The return edge of a test pulse held HG at ground. The replica's capacitance pulled the pseudo-resistor's
       gate to 0.02 V at ff_hot and -0.25 V at ss_cold, it conducted backwards, and HG sat 27.0 and 21.9 mV high
       2.9 us after -230 and -311 fC.
     - major
     - An 85 kHz input filter (930 kOhm, 2 pF) ahead of the pseudo-resistor, so a return edge moves its
       terminal by tens of mV only. Its cost is DR36.
     - channel bench ``return_small_mv`` and ``return_large_mv``, at most 1 mV at every corner.
   * - DR27
     - The Rf trim switches' wells sat on the preamplifier output. At ff_hot, code 12 and 230 fC, a junction was
       0.64 V forward-biased, and at ss_cold, code 1 and 311 fC, the output fell below the switches' threshold and
       LG was 7.2% above its 30 fC gain.
     - major
     - Transmission gates with their wells on vdda and bodies on vss, binary widths (8, 4, 2 and 1 um) and full-size
       dummies. LG at the large charge is within 1.8% of its 30 fC gain at both corners.
     - channel bench ``junction_forward_v``, at most 0.3 V at every corner.
   * - DR28
     - The shaper op-amp's tail had 29 mV over saturation at ss_cold and 6 mV at sf. The baseline holder's input
       pair was in triode at ff_hot. bias MP7 was 1/12 of a unit where its comment said 1/6, leaving MN9 and MN8 in
       triode at ss_cold, and the comparator's vstep capacitor gave about 1 pF where its comment said 3 pF.
     - minor
     - Op-amp pair W=280 L=0.7 with its wells on its tail; holder mirror at W/L 2; MP7 at 1/8, low-threshold MP5
       and MP6, MN4's gate on a tap below iref; a 3 pF MIM capacitor on vstep. Comments follow the measured values.
     - margin bench, at least 50 mV at every corner; at sf and fs in ``make crossings``.
   * - DR29
     - The channel and linearity benches took the charge from the injection source, so their gains were about 5%
       low, and a fixed step gave 26.1 and 34.2 fC at ff_hot and ss_cold rather than 30 fC.
     - major
     - Each bench first measures Cinj at the corner in a run of its own, sets every step to its charge over Cinj and
       takes the charge as Cinj times the step across it. The source's charge stays as an extra figure.
     - channel bench ``charge_fc`` and ``source_charge_fc``, linearity bench.
   * - DR30
     - The logic bench runs on committed parameter sets that only ``make model-params`` refreshes, and no planted
       fault moved a figure of the model.
     - major
     - The model bench prints the largest change against the committed set (at most 1%) and the model's own
       calibrated peaking time (64.4 to 75.6 ns). The calibration-source fault names the latter.
     - model bench ``params_change_pct`` and ``peaking_ns``, faults check.
   * - DR31
     - The vref buffer and the comparator's sampling follower had no stability bench, and the other loops ran at
       code 6 only.
     - minor
     - A bench for each, opening the loop in a copy of the netlist, and the preamplifier, shaper, gain and buffer
       loops at codes 1, 6 and 14, the worst printed.
     - buffer_loop and follower_loop benches, at least 45 degrees; the loop rows.
   * - DR32
     - preamp_alone.sp and model_preamp.spice used an E-source as the shaper's virtual ground, and model_blh.spice
       closed its loop with a B-source.
     - minor
     - The real shaper, and the real shaper and gain stage, as loads.
     - preamplifier configuration, model bench.
   * - DR33
     - The leaf blocks carried no estimated wiring inside.
     - minor
     - Every internal net has 5 fF and 0.35 fF per um of device width on it, 1 fF more per resistor or capacitor
       end, and 1.2 fF on a joint between resistors, from the drawn preamplifier's extraction (design notes).
     - every bench on the schematic blocks.
   * - DR34
     - read_code.control, settle_ms, the peaking, charge and power measures and the ENC conversion had no test with
       a known answer.
     - minor
     - Known-answer, swapped and garbled cases for each, and for the new supply, return-edge, junction, margin and
       loop measures.
     - ``make test-measures``.
   * - DR35
     - With 1 nH bond wires the benches followed the wires' undamped gigahertz resonance with the pads'
       capacitance, which every clock edge rang up, and the channel bench took 2.7 times as long.
     - minor
     - 2 Ohm across each wire's inductance stands for its loss above 300 MHz. It moves the wire's impedance by 5%
       at 100 MHz and 0.05% at 10 MHz.
     - CPU time of the CI run (design notes).
   * - DR36
     - The holder's input filter (DR26) averages each pulse before the pseudo-resistor, which then passes current
       in proportion to the pulse's area rather than at its limit. By estimate the HG baseline shift at a given
       count rate grows about eight times (to near 30 mV at 10^6 pulses of 30 fC a second).
     - major
     - None yet. The specification gives no count rate, and no bench runs a pulse train. The datasheet states
       the estimate.
     - none; an open point for the array's rate budget.
   * - DR37
     - With the op-amp pair's wells on vdda, the body effect coupled about 0.4 pF from vdda into the shaper's
       inverting input, so a millivolt on vdda put half a millivolt on LG near 6 MHz (0.24 to 0.28 fC/mV at HG).
       With the wells on the tail, the pair drains' junctions load the tail and the shaper's margin at code 14 fell
       by about 10 degrees.
     - major
     - Wells on the tail, compensation of 0.81 pF and 1.7 kOhm.
     - noise bench's supply run, shaper_loop bench at codes 1, 6 and 14.
   * - DR38
     - After the changes of DR23 to DR37 the peaking time at the calibration's target count rose by about 4 ns at
       every corner: 74.7 ns at ss_cold (code 1, 0.9 ns inside the row), and LG at tt rose to 2.23 mV/fC with the
       gains per charge at the input (DR29), where one mismatch sample read 2.25. Raising Ra to lower LG also moved
       omega0 and Q and put ss_cold at 75.7 ns.
     - major
     - The arrays took seven fixed units rather than eight and vthstep 89 mV rather than 100 mV, so ss_cold
       calibrated to eight array units at code 1. The shaper's input resistor is a Thevenin pair (Ra with a shunt
       to vplus), which lowered K to 0.89 and kept omega0 and Q. Peaking 70.9, 72.1 and 72.1 ns, LG 2.13, 2.07
       and 2.07 mV/fC at tt, ss_cold and ff_hot (codes 5, 1 and 13) at commit 19055f5.
     - channel bench at every corner, ``make crossings``, ``make peaking-mismatch``.
   * - DR39
     - The documents gave both outputs a 70 ns peaking time, though LG peaks earlier, and did not say that a held
       code leaves the peaking time to follow temperature.
     - minor
     - Peaking rows name HG, and Calibration states the held code's drift.
     - datasheet and README.
   * - DR40
     - The documents gave the channel before the peaking repair (89 mV, target 29, seven fixed units) as the
       channel as it stands.
     - minor
     - Figures from runs of commit 076ecd5, each naming its run.
     - datasheet, README, signoff/pending.
