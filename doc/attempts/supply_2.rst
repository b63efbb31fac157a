Supply rejection, attempt 2: the input node's other capacitances returned to vin_ref
===================================================================================

Rows: supply_step_vss, supply_ac_vss, supply_step_vin_ref, supply_ac_vin_ref (at most 0.1 fC/mV at every corner).

Change, on top of attempt 1: the injection source's return, the input trace's capacitance and Rf's body terminal
moved from vss to vin_ref, so that a step on vin_ref carries the whole input node with it. Tried in a scratch deck
of the front end on the schematic at tt, with the tree as it stood before the headroom changes; not committed.

Outcome: the largest transfer from vin_ref to HG fell from 22.7 to 17.2 dB, about 0.7 fC/mV, and the dc path stayed
at 14.3 dB. The remainder is pre's level change against the shaper's vss-referred inputs, which this change does
not touch.
