# laishape

laishape is a self-calibrating charge preamplifier and shaper channel in SKY130 (sky130A) for a photon-counting
X-ray readout chip. From a 5 pF detector it gives a high-gain output (HG) of 10 mV/fC and a low-gain output (LG) of
2 mV/fC. After reset it trims its own shaping so that HG peaks 70 ns after the charge, while LG, taken ahead of the
gain stage and its 19 MHz roll-off, peaks earlier. One supply of 1.6 to 2.0 V serves the analog blocks and the logic
over 0 to 70 C. The input device has a pad of its own, vin_ref, at the supply's level, to which the detector
returns; the benches put a bond wire on every supply pin, and the channel carries its own decoupling block. The
bench supplies a 10 uA reference current and a 200 MHz clock.

```
 detector -+- in +----------+ pre +--------------+ lg +---------+ hg
 cinj -----+     | preamp   +-----+ shaper       +--+-+ gain x5 +--+--> HG
 calinj ---------+ Rf || Cf |     | bridged-T    |  | +----+----+  |
                 +----------+     | 3 capdacs    |  |   vrefbuf    |
                                  +------^-------+  +--------------+--> LG
                                         | vplus    +-----------+  |
                                         +----------+ blh       +--+
                                                    +-----------+  |
                      code[3:0], cal_en, sample +----------+ comp +-+----------+
                      <-------------------------+ cal_ctrl |<-----+ comparator |
                                                +----------+      +------------+
 bias: iref -> vbn vbnc vbp vbpc vref vthstep (to every block)
```

A folded-cascode preamplifier with a res_high_po feedback resistor and a MIM feedback capacitor (RfCf about 55 ns)
is the CR stage. A second-order multiple-feedback ("bridged-T") shaper follows, whose capacitors are 4-bit binary
MIM arrays; its output is LG. A non-inverting gain stage gives HG. A DC re-balancing integrator (blh), whose input
resistance is a long-channel PMOS in weak inversion, holds the HG baseline on vref through the shaper's
non-inverting input. After reset, cal_ctrl injects 50 fC, counts the clock cycles in which HG stays above its
sampled baseline plus vthstep, and searches the code by successive approximation. The code sets the shaper's
arrays and, with a smaller share, the preamplifier's feedback resistor, so that the time over threshold follows the
peaking time over the passive corners.

## Results

From the `.ci/run` of commit 076ecd5 on a fresh clone with an empty HOME (its `signoff run` of each configuration,
read from the run folders), with the preamplifier drawn and extracted (capacitance only) and the other blocks as
schematics with estimated wiring. Gains are per charge at the input: each bench measures the injection capacitor
at its corner and steps it by 30 fC over that value. The [datasheet](doc/datasheet.rst) lists every figure with its
run, the crossings and the mismatch run included, and holds the plots that `make plots` draws. The
[design notes](doc/design_notes.rst) hold the trim budget, the supply rejection and the design failures.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| HG peaking time after calibration (ns) | 64.4 to 75.6 | 68.7 | 68.9 | 67.1 | extracted preamplifier |
| Calibrated code | 1 to 14 | 5 | 1 | 11 | extracted preamplifier |
| HG gain at 30 fC (mV/fC) | 8.8 to 11.2 | 10.51 | 9.99 | 10.75 | extracted preamplifier |
| LG gain at 30 fC (mV/fC) | 1.76 to 2.24 | 2.12 | 2.10 | 2.15 | extracted preamplifier |
| ENC at 5 pF, from .noise (e- rms) | at most 1200 | 1078 | 1083 | 1117 | extracted preamplifier |
| HG INL, 0 to 60 fC (%) | at most 1 | 0.04 | 0.13 | 0.04 | extracted preamplifier |
| Calibration time (us) | at most 3 | 2.249 | 2.249 | 2.249 | extracted preamplifier |
| Supply power (mW) | at most 6 at tt | 2.87 | 2.53 | 3.21 | extracted preamplifier |
| HG baseline, worst of 30 seeds (mV) | at most 15 | 4.28 | | | extracted preamplifier |
| Start-up after a supply ramp (ms) | at most 5 | 0.91 | 1.45 | 0.48 | extracted preamplifier |
| Phase margin, preamp / shaper / gain, worst of codes 1, 6, 14 (deg) | at least 45 | 66 / 64 / 106 | 69 / 68 / 106 | 56 / 60 / 106 | extracted preamplifier |
| Phase margin, vref buffer / comparator follower (deg) | at least 45 | 79 / 90 | 78 / 92 | 72 / 89 | extracted preamplifier |
| Phase margin, baseline loop (deg) | at least 60 | 89 | 89 | 90 | extracted preamplifier |
| Smallest Vds over Vdsat in the signal path (mV) | at least 50 | 103 | 54 | 74 | extracted preamplifier |
| HG baseline 2 us after a 30 / 300 fC square pulse returns (mV) | at most 1 | 0.48 / 0.37 | 0.65 / 0.18 | 0.62 / 0.47 | extracted preamplifier |
| Forward bias of a trim-switch junction at 300 fC (V) | at most 0.3 | 0 | 0 | 0 | extracted preamplifier |
| Supply step / sweep to HG, vdda (fC/mV) | at most 0.1 | 0.037 / 0.052 | 0.027 / 0.034 | 0.051 / 0.073 | extracted preamplifier |
| Supply step / sweep to HG, vddd (fC/mV) | at most 0.1 | 0.002 / 0.004 | 0.003 / 0.004 | 0.002 / 0.003 | extracted preamplifier |
| Supply step / sweep to HG, vss (fC/mV), **unmet** | at most 0.1 | 0.89 / 1.05 | 0.92 / 1.06 | 0.84 / 0.99 | extracted preamplifier |
| Supply step / sweep to HG, vin_ref (fC/mV), **unmet** | at most 0.1 | 1.13 / 1.40 | 1.18 / 1.43 | 1.06 / 1.32 | extracted preamplifier |
| LG INL, 0 to 300 fC (%), stretch | at most 3 | 1.33 | 1.03 | 0.24 | extracted preamplifier |
| Model HG peak at 30 fC against the transistors (%) | at most 5 | 0.23 | 0.87 | 1.68 | model and extracted preamplifier |
| Model's own calibrated HG peaking time (ns) | 64.4 to 75.6 | 69.0 | 69.0 | 68.5 | model |
| LG 1 us after 300 fC, of its peak (%), stretch | at most 1 | 0.002 | 0.001 | 0.002 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | model with cal_ctrl RTL |
| cal_ctrl setup / hold slack, slow / fast Liberty, 5% derate (ns) | at least 0 | 0.43 / 0.10 | | | routed layout, sky130hd |
| cal_ctrl DRC and antenna violations | 0 | 0, 0 | | | routed layout, sky130hd |

At ss, 70 C with resistors and capacitors high, where a held code gives the longest HG peaking time, the same run's
`signoff run signoff/slow_hot.toml` gives code 1 at 1.6 and at 2.0 V, HG peaking 73.1 and 72.1 ns, HG 10.03 and
10.00 mV/fC and LG 2.11 mV/fC, within the same limits (extracted preamplifier).

The preamplifier alone is signed off by `signoff run signoff/preamp.toml`: no DRC error, an LVS match and its
phase-margin row on the extracted netlist. The supply rows on vss and vin_ref are unmet: a step between the two
moves the preamplifier's output against the shaper's vss-referred inputs, and meeting 0.1 fC/mV needs a
pseudo-differential shaper and gain stage, a change of architecture not yet reviewed. They stand in
[signoff/pending](signoff/pending) after three recorded attempts (doc/attempts/), with every other open item and
its reason: four figures that miss at crossings outside the specification's corners (the calibrated code, 0
against the project's 1 to 14, and the ENC, 1344 e-, at ff, 2.0 V, 70 C with high passives; and the headroom at
two cold 1.6 V crossings, from a run of the design before the peaking repair), the 30-seed mismatch run, and
CI's own run time, 42 min and 257.5 core-minutes in the last clean-clone run, over its 30-minute aim and the
architecture's 200 core-minutes.

## Use

Two commands do the whole set-up on a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

    make channel    # builds the logic and runs the channel bench at tt (CORNER=ss_cold or ff_hot for the others)
    make test       # the project's tests, the preamplifier layout, then signoff run on each configuration
    make crossings  # loop, margin, noise and channel benches at the four crossings, margin and loops at sf and fs (not in CI)
    make peaking-crossings  # the channel bench at the eight supply and temperature crossings that CI does not run (not in CI)
    make peaking-mismatch  # the channel bench over the 30 mismatch seeds (not in CI)
    make plots      # the datasheet's figures from their own runs on two cores, with gnuplot from Debian's gnuplot-nox (not in CI)
    make model-params  # the model bench at the three corners, rewriting the committed parameter sets (not in CI)
    make flow       # the OpenROAD flow of cal_ctrl into build/flow (signoff runs it as the flow bench)

The project needs the `signoff` command, which judges every row of the specification over the corners and the
mismatch run. `make test` runs it on each configuration in signoff/, and each run's last line is its verdict: only
SIGNOFF PASS is signed off. The drawn preamplifier's configuration ends SIGNOFF PASS, and so does the channel's
at ss, 70 C with high passives (signoff/slow_hot.toml). The channel's own ends SIGNOFF OPEN: every row of the
specification is met, and the project's vss and vin_ref supply rows, which are unmet, stand in signoff/pending, so
the channel is not signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; leaf blocks bias, preamp, calinj, opamp, capdac, comparator, blh; parents shaper, gain, frontend, channel; cal_ctrl, the logic inside ngspice |
| rtl/ | cal_ctrl.sv, its wrapper for ngspice's d_cosim, and laishape_model.sv, the real-number model of the channel |
| flow/ | the OpenROAD flow script of cal_ctrl, its flow settings and constraints |
| benches/ | ngspice decks, one for each bench of the configurations, the noise, model and logic benches' scripts with the model's block decks, and the configurations of the crossings and the mismatch run |
| layout/ | the preamplifier's Magic script and the script of its picture |
| signoff/ | the sign-off configurations of the channel, of the channel at ss and 70 C and of the drawn preamplifier, the locked limits and the pending list |
| tests/ | the logic bench around the model, the logic's stand-in test, the measurement tests and their cases with the model's committed parameter sets, the set-up test and the planted faults |
| doc/ | datasheet with its figures, design review, design notes; doc/plots/ holds the decks and scripts that make the figures, and doc/attempts/ the records of the attempts on the unmet rows |
