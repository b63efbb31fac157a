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

From `signoff run signoff/laishape.toml` on the committed sources, with the preamplifier drawn and extracted
(capacitance only) and the other blocks as schematics. The [datasheet](doc/datasheet.rst) lists every figure with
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
| Calibration time (us) | at most 3 | 2.009 | 2.009 | 2.009 | extracted preamplifier |
| Supply power (mW) | at most 6 at tt | 2.85 | | | extracted preamplifier |
| HG baseline, worst of 30 seeds (mV) | at most 15 | 4.70 | | | extracted preamplifier |
| Start-up after a supply ramp (ms) | at most 5 | 0.92 | 1.48 | 0.45 | extracted preamplifier |
| Phase margin, preamp / shaper / gain (deg) | at least 45 | 67 / 80 / 92 | 70 / 85 / 95 | 57 / 76 / 91 | extracted preamplifier |
| Phase margin, baseline loop (deg) | at least 60 | 90 | 89 | 90 | extracted preamplifier |
| Preamplifier alone, phase margin (deg) | at least 45 | 66.1 | 70.9 | 48.0 | extracted preamplifier |
| LG INL, 0 to 300 fC (%), stretch | at most 3 | 1.12 | 1.15 | 0.87 | extracted preamplifier |

The preamplifier alone is signed off by `signoff run signoff/preamp.toml`: no DRC error, an LVS match and its
phase-margin row on the extracted netlist. What is not built yet stands in [signoff/pending](signoff/pending): the
self-checking logic bench with the reset test under signoff, and the planted logic fault.

## Use

Two commands do the whole set-up on a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

    make channel    # builds the logic and runs the channel bench at tt (CORNER=ss_cold or ff_hot for the others)
    make test       # the project's tests, the preamplifier layout, then signoff run on each configuration
    make crossings  # the loop and channel benches at the four crossings (not in CI)
    make peaking-mismatch  # the channel bench over the 30 mismatch seeds (not in CI)
    make plots      # the datasheet's figures from their own runs on two cores, with gnuplot (not in CI)

The project needs the `signoff` command, which judges every row of the specification over the corners and the
mismatch run. `make test` runs it on each configuration in signoff/, and each run's last line is its verdict: only
SIGNOFF PASS is signed off. The channel's configuration ends SIGNOFF OPEN while signoff/pending holds rows, and the
drawn preamplifier's ends SIGNOFF PASS.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; leaf blocks bias, preamp, calinj, opamp, capdac, comparator, blh; parents shaper, gain, frontend, channel; cal_ctrl, the logic inside ngspice |
| rtl/ | cal_ctrl.sv and its wrapper for ngspice's d_cosim |
| benches/ | ngspice decks, one for each bench of the configurations, the noise bench's script, and the configurations of the crossings and the mismatch run |
| layout/ | the preamplifier's Magic script and the script of its picture |
| signoff/ | the sign-off configurations of the channel and of the drawn preamplifier, the locked limits and the pending list |
| tests/ | the logic's Icarus test, the measurement tests and their cases, the set-up test and the planted faults |
| doc/ | datasheet with its figures, design review, design notes; doc/plots/ holds the decks and scripts that make the figures |
