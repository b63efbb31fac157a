Peaking time at slow transistors and 70 C, attempt 1: six fixed units, a lower threshold and a target of 30
=========================================================================================================

Row: peaking (64.4 to 75.6 ns after calibration) at every crossing of 1.6 to 2.0 V and 0 to 70 C with typical, slow
and fast transistors and their own passive corners, with every row of the channel bench held at tt, ss_cold and
ff_hot.

Starting point: at ss, 1.6 V, 70 C with high passives the channel calibrated to code 1 with 76.5 ns, and at
ss, 2.0 V, 70 C to code 1 with 75.65 ns.

Cause, from scratch decks under build/ (the front end with the code held by its bits, the calibration pulse from
calinj and the comparator sampling as in a trial, one run per code, extracted preamplifier) at fourteen crossings:

- At a held code the HG peaking time grows by about 5.8% from 0 to 70 C at every transistor corner (code 1 at
  ss: 72.1 to 76.4 ns; code 5 at tt: 69.4 to 73.5 ns; code 13 at ff: 68.4 to 72.3 ns), while the comparator's time
  over threshold moves by under 1 ns. With res_high_po's temperature coefficient set to zero in a scratch deck the
  peak still moved 3.3% later and the pulse's width at a fixed fraction of its peak fell 4.1%. An .ac run of the
  front end at ss shows the phase lag at 10 MHz growing by 3.6, 2.8 and 1.8 degrees from 0 to 70 C in the
  preamplifier, the shaper and the gain stage: the amplifiers, biased at fixed currents, lose bandwidth when hot,
  which delays the peak but shortens the tail. The count sees the width, not the peak.
- At the low end of the array a code step moves the peaking time by about 4 ns but the time over threshold by 4
  to 7 ns, about one count, so the slow corners land anywhere within a step below their target.
- A threshold that is a fixed share of the pulse does not mend it: the slow corners' pulses are wider for their
  peaking time (their longer RfCf), and with the threshold at a fixed 16 to 20% of the peak no code of the slow
  corners counted at or below the target. vthstep's following the resistor corner offsets that width.

Change: the capacitor arrays' fixed part from seven units to six, vthstep from 89 mV to 75 mV (XRT1 L from 6.59 to
5.26 um), the target count from 29 to 30.

Run: ``signoff sim`` of the channel bench from a scratch configuration that adds the crossings to
signoff/laishape.toml, eight corners at once, extracted preamplifier. ff, 2.0 V, 0 C did not finish within the
30-minute time-out under that load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Peaking (ns)
     - HG (mV/fC)
     - LG (mV/fC)
   * - tt
     - 5
     - 68.66
     - 10.97
     - 2.218
   * - ss_cold
     - 1
     - 68.91
     - 10.43
     - 2.188
   * - ff_hot
     - 11
     - 67.09
     - 11.23
     - 2.242
   * - ss, 1.6 V, 70 C, high
     - 1
     - 73.11
     - 10.47
     - 2.207
   * - ss, 2.0 V, 70 C, high
     - 1
     - 72.12
     - 10.44
     - 2.206
   * - ss, 2.0 V, 0 C, high
     - 1
     - 68.07
     - 10.36
     - 2.179
   * - tt, 1.8 V, 70 C
     - 5
     - 71.01
     - 11.02
     - 2.236

Outcome: the peaking row held everywhere it ran, but HG (11.23 mV/fC) and LG (2.242 mV/fC) missed at ff_hot. The
calibration now lands on shorter peaking times, where the gain is higher, and Rf is one unit longer for each array
setting, since R2 is 12 plus code units while the array lost one. Not kept.
