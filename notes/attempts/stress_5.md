# stress_bulk, attempt 1

Rows stress_bulk and stress_vgd (and their wake rows), stress bench at ff_1v65_70c, schematic, with
stress attempt 2 (MNoff on Y) and the refresh of attempts 1 and 3.

Before: 3.380 V (bulk) and 3.348 V (vgd), h2's bottom-plate NMOS MNbm1. Its drain is on VOUT_H
(3.20 V at the rated load). At each turn-on its bulk CB dips to -0.18 V and its gate S to -0.15 V
for ~1 ns. The turn-on kick pulls c down 1.2 V and drags the CT..CB domain (~30 fF to ground) down
with it, just after ENBD has released CB and before S lifts CB to Y.

Change tried: the bottom-plate pull-down's lower NMOS gated by its own slow-falling inverter (enbh:
PMOS 0.3/1.5 um, NMOS 0.3/6 um) in place of ENBD, so CB is held through the kick.

After: the dip halves (CB -0.09 V). MNbm1 falls below 3.31 V and stress_bulk reads 3.309 V (the in
class's MNs, design failures row 36); stress_vgd reads 3.306 V (MNbm1's gate S still dips 0.1 V). At
ss_1v40_0c the bsw bench loses the DR4 row (1.3441 V against 1.345) and cbq_h falls from 26.52 to
25.40: the hold costs Cb 2.3 mV of droop. The long NMOS's gate couples EN's edge onto enbh, which
overshoots VIN by 0.34 V (a new forward-biased junction). A stronger hold (MNcb 1.2 um, NMOS
0.3/2 um with 8 fF on enbh) cost 3.3 mV of droop (DR4 1.3435 V, cbq_h 24.98). Not adopted.
Neither stress row would have been met with it, and it fails two switch rows.

Next: hold CB through the kick without drawing on Cb (the droop's path through the held domain
is not yet found), with Cb raised by the droop it costs, together with the kick capacitor's
sizing, which sets the dip.

Also tried with attempt 2 of stress_bulk (every latch MPs at 0.6 um): the h class's MPs at 0.6 um
moves MNbm1 only from 3.380 to 3.363 V, and well_fwd rises to 1.44 V. Not adopted.
