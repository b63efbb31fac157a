Peaking time at slow transistors and 70 C, attempt 2: attempt 1 with the shaper's gain lowered
===============================================================================================

Row: as in attempt 1.

Change: attempt 1, and the shaper's input pair Ra and Rsh taken from 0.925 to 0.888 of pre at the same 29.8 kOhm
source impedance (Ra 32.2 to 33.6 kOhm, Rsh 399 to 266 kOhm), so K falls from 0.89 to 0.85 with omega0 and Q as
they were.

Runs, all with the extracted preamplifier: ``signoff sim`` of the channel bench at tt, ss_cold, ff_hot, ss at 1.6
and 2.0 V and 70 C, and ff at 2.0 V and 0 C (six at once), ``make peaking-crossings`` at the eight other crossings
(four at once), the channel bench at ff_hot_high, the noise bench at ss_cold, ff_hot and ff_hot_high, the loop and
margin benches at the three corners, ``make model-params`` and the logic bench.

- HG peaking time at the twelve crossings: 67.09 to 73.85 ns (ss at 70 C: 72.93 ns at 1.6 V and 72.12 ns at 2.0 V;
  the longest at tt, 1.6 V, 70 C; the shortest at ff, 2.0 V, 0 C). Codes 1 at every slow crossing, 5 and 6 at tt,
  12 and 13 at ff. HG 9.92 to 10.51 mV/fC, LG 2.005 to 2.125 mV/fC, every other row of the channel bench met.
- ff_hot_high: code 1, 73.88 ns, where 77.1 ns was listed before; ENC 1292 e- against 1263 before.
- ENC 1083 e- at ss_cold and 1127 e- at ff_hot. Phase margins and headroom as before (the smallest 56.2 degrees
  at the preamplifier, ff_hot, and 53.6 mV at ss_cold).
- Model: calibrated peaking 71.5, 69.0 and 68.5 ns at tt, ss_cold and ff_hot, HG peak within 1.7% of the
  transistors.
- Logic bench: 7 failures, all at ff_hot. The model's counts by code there run 27, 28, 29, 29, 31, 30, 31 from code
  8 to 14: the search clears code 12 (31 against 30) and ends on 11, two steps from code 13, whose count is the
  target. The bump at code 12 is the preamplifier's own: its effective feedback capacitance, fitted per code from
  the block run, moves by up to 6% with the Rf trim switches that are on (200 fF at code 12 against 195 fF at
  code 13 at ff_hot), so the time over threshold steps unevenly with the code.

Outcome: the peaking and gain rows held at every crossing, but the logic bench's row failed. Not kept.
