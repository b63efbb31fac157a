# laishape

laishape is a self-calibrating charge preamplifier and shaper channel in SKY130 (sky130A) for a photon-counting
X-ray readout chip. From a 5 pF detector it gives a high-gain output (HG) of 10 mV/fC and a low-gain output (LG) of
2 mV/fC, and after reset it trims its own shaping to a 70 ns peaking time. One supply of 1.6 to 2.0 V serves the
analog blocks and the logic over 0 to 70 C. The bench supplies a 10 uA reference current and a 200 MHz clock.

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

From `signoff run signoff/laishape.toml` in the `.ci/run` of commit 633a038 on a fresh clone, with the
preamplifier drawn and extracted (capacitance only) and the other blocks as schematics. That run ended SIGNOFF
PASS. The [datasheet](doc/datasheet.rst) lists every figure with
its run, the crossings and the mismatch run included, and holds the plots that `make plots` draws. The
[design notes](doc/design_notes.rst) hold the trim budget and the design failures.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Peaking time after calibration (ns) | 64.4 to 75.6 | 68.4 | 70.0 | 68.0 | extracted preamplifier |
| Calibrated code | 1 to 14 | 5 | 1 | 12 | extracted preamplifier |
| HG gain at 30 fC (mV/fC) | 8.8 to 11.2 | 10.20 | 9.63 | 10.35 | extracted preamplifier |
| LG gain at 30 fC (mV/fC) | 1.76 to 2.24 | 2.07 | 2.01 | 2.06 | extracted preamplifier |
| ENC at 5 pF, from .noise (e- rms) | at most 1200 | 1079 | 1087 | 1128 | extracted preamplifier |
| HG INL, 0 to 60 fC (%) | at most 1 | 0.18 | 0.03 | 0.12 | extracted preamplifier |
| Calibration time (us) | at most 3 | 2.249 | 2.249 | 2.249 | extracted preamplifier |
| Supply power (mW) | at most 6 at tt | 2.85 | | | extracted preamplifier |
| HG baseline, worst of 30 seeds (mV) | at most 15 | 4.70 | | | extracted preamplifier |
| Start-up after a supply ramp (ms) | at most 5 | 0.92 | 1.48 | 0.45 | extracted preamplifier |
| Phase margin, preamp / shaper / gain (deg) | at least 45 | 67 / 80 / 92 | 70 / 85 / 95 | 57 / 76 / 91 | extracted preamplifier |
| Phase margin, baseline loop (deg) | at least 60 | 90 | 89 | 90 | extracted preamplifier |
| Preamplifier alone, phase margin (deg) | at least 45 | 66.1 | 70.9 | 48.0 | extracted preamplifier |
| LG INL, 0 to 300 fC (%), stretch | at most 3 | 1.12 | 1.15 | 0.87 | extracted preamplifier |
| Model HG peak at 30 fC against the transistors (%) | at most 5 | 0.22 | 1.32 | 0.51 | model and extracted preamplifier |
| LG 1 us after 300 fC, of its peak (%), stretch | at most 1 | 0.006 | 0.005 | 0.006 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | model with cal_ctrl RTL |
| cal_ctrl setup / hold slack, slow / fast Liberty, 5% derate (ns) | at least 0 | 0.42 / 0.10 | | | routed layout, sky130hd |
| cal_ctrl DRC and antenna violations | 0 | 0, 0 | | | routed layout, sky130hd |

The preamplifier alone is signed off by `signoff run signoff/preamp.toml`: no DRC error, an LVS match and its
phase-margin row on the extracted netlist. [signoff/pending](signoff/pending) holds each open item with its reason,
and is empty. The gains are per charge from the injection source, about 5% below the gain per charge at the input
(design review DR20).

## Use

Two commands do the whole set-up on a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

    make channel    # builds the logic and runs the channel bench at tt (CORNER=ss_cold or ff_hot for the others)
    make test       # the project's tests, the preamplifier layout, then signoff run on each configuration
    make crossings  # the loop and channel benches at the four crossings (not in CI)
    make peaking-mismatch  # the channel bench over the 30 mismatch seeds (not in CI)
    make plots      # the datasheet's figures from their own runs on two cores, with gnuplot from Debian's gnuplot-nox (not in CI)
    make model-params  # the model bench at the three corners, rewriting the committed parameter sets (not in CI)
    make flow       # the OpenROAD flow of cal_ctrl into build/flow (signoff runs it as the flow bench)

The project needs the `signoff` command, which judges every row of the specification over the corners and the
mismatch run. `make test` runs it on each configuration in signoff/, and each run's last line is its verdict: only
SIGNOFF PASS is signed off. Both configurations, the channel's and the drawn preamplifier's, end SIGNOFF PASS.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; leaf blocks bias, preamp, calinj, opamp, capdac, comparator, blh; parents shaper, gain, frontend, channel; cal_ctrl, the logic inside ngspice |
| rtl/ | cal_ctrl.sv, its wrapper for ngspice's d_cosim, and laishape_model.sv, the real-number model of the channel |
| flow/ | the OpenROAD flow script of cal_ctrl, its flow settings and constraints |
| benches/ | ngspice decks, one for each bench of the configurations, the noise, model and logic benches' scripts with the model's block decks, and the configurations of the crossings and the mismatch run |
| layout/ | the preamplifier's Magic script and the script of its picture |
| signoff/ | the sign-off configurations of the channel and of the drawn preamplifier, the locked limits and the pending list |
| tests/ | the logic bench around the model, the logic's stand-in test, the measurement tests and their cases with the model's committed parameter sets, the set-up test and the planted faults |
| doc/ | datasheet with its figures, design review, design notes; doc/plots/ holds the decks and scripts that make the figures |
