Supply rejection, attempt 1: the input device on its own pin
============================================================

Rows: supply_step_vss, supply_ac_vss, supply_step_vin_ref, supply_ac_vin_ref (at most 0.1 fC/mV at every corner).

Change: the input device's source and well on a pin of their own, vin_ref, carrying only its steady current, with
the detector returned to that pin; every supply pin behind its bond wire in the fixture, and the channel's own
decoupling block. This is the design as built (commit 71b2e28 and after).

Run: ``signoff sim signoff/laishape.toml supply --corner C`` for C in tt, ss_cold and ff_hot at commit 59b9305,
extracted preamplifier, the other blocks from their SPICE netlists. Step and sweep in fC/mV:

- vss: 0.90 and 1.06 at tt, 0.94 and 1.09 at ss_cold, 0.86 and 1.00 at ff_hot.
- vin_ref: 1.14 and 1.41 at tt, 1.20 and 1.45 at ss_cold, 1.08 and 1.33 at ff_hot.

Outcome: vdda fell from about 6 fC/mV to 0.028 to 0.072 and vddd to at most 0.004, which meet their rows; vss and
vin_ref stay about ten times over. A step between vss and vin_ref moves the input node, and with it pre, against
the shaper's inputs, which are referred to vss: at least Cf times the step, 0.27 fC/mV, at high frequency, and
pre's level change through the shaper and gain stage below the baseline holder's corner.
