Supply rejection, attempt 3: the baseline holder's output filter split between vss and vin_ref
=============================================================================================

Rows: supply_step_vss, supply_ac_vss, supply_step_vin_ref, supply_ac_vin_ref (at most 0.1 fC/mV at every corner).

Change, on top of attempt 2: the baseline holder's 14 pF output filter split between vss and vin_ref (5, 7 and 9 pF
of it tried on vin_ref), so that the shaper's reference vplus follows vin_ref in band. Tried in a scratch deck of the
front end on the schematic at tt, with the tree as it stood before the headroom changes; not committed.

Outcome: the transfer fell to 1 to 6 dB between 200 kHz and 1 MHz but rose to 15.8 to 19.8 dB near 8 MHz, where the
shaper's responses to vplus and to pre differ. Meeting 0.1 fC/mV needs the shaper and gain stage to take pre
against a copy of the input node's level, a pseudo-differential chain, which is a change of architecture.
