Peaking time at slow transistors and 70 C, attempt 3: attempt 2 with vthstep at 71 mV
=====================================================================================

Row: as in attempt 1.

Change: attempt 2, with vthstep lowered from 75 to 71 mV (XRT1 L from 5.26 to 4.95 um). Before it, ``make
model-params`` and the logic bench were run at 77 mV (L = 5.55) and at 71 mV: both left the model's counts at ff_hot
rising through codes 12 and 13 and the logic bench at 0 failures. 77 mV was not taken, because a higher threshold
moves tt at 1.6 V and 70 C, 73.85 ns in attempt 2, toward its next code, near 76.5 ns. At 75 mV with a target of
31 the logic bench failed once at ss_cold and the model calibrated to 77 ns there.

Runs: ``signoff sim`` of the channel bench from a scratch configuration that adds the crossings to
signoff/laishape.toml, extracted preamplifier. Seven at once: tt, ss_cold, ss at 1.6 and 2.0 V and 70 C finished;
ss at 2.0 V and 0 C, ff at 2.0 V and 0 C and ff_hot passed the 30-minute time-out under that load and ran again,
three at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Peaking (ns)
     - HG (mV/fC)
     - LG (mV/fC)
   * - tt
     - 5
     - 68.67
     - 10.51
     - 2.125
   * - ss_cold
     - 1
     - 68.86
     - 9.99
     - 2.096
   * - ff_hot
     - 11
     - 67.09
     - 10.75
     - 2.147
   * - ss, 1.6 V, 70 C, high
     - 1
     - 73.11
     - 10.03
     - 2.114
   * - ss, 2.0 V, 70 C, high
     - 1
     - 72.13
     - 10.00
     - 2.113
   * - ss, 2.0 V, 0 C, high
     - 1
     - 68.12
     - 9.92
     - 2.087
   * - ff, 2.0 V, 0 C, low
     - 13
     - 67.09
     - 10.28
     - 2.006

``make model-params`` rewrote the committed sets; the model calibrates to 69.0, 69.0 and 68.5 ns at tt, ss_cold and
ff_hot, and the logic bench prints 0 failures.

Outcome: kept. The datasheet lists the crossings and the sign-off figures of this design.
