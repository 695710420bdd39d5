# stress_vgs, attempt 2

Rows stress_vgs and stress_bulk (and their wake rows), stress bench at ff_1v65_70c, schematic,
with the buffered-latch driver (the kicked nodes drive only the latch; design failures, row 33)
and stress attempts 1 and 3 adopted.

Before: 3.343 V, h1's PRE clamp NMOS MNpb (gate on PRE = 0, source and bulk on the h well W),
at 5722 ns of the cold start (`signoff sim signoff/pitsplit.toml stress --corner ff_1v65_70c`,
commit 1600efb). With the driver of stress attempt 1 it read 3.263 V: the gate park NMOS MNoff,
then driven straight from the kicked node c, emptied the gate into Y before the hold PMOS MPk
(gate S) opened onto W; driven from the buffer e, which moves with S, part of the gate's charge
reaches the floating well through MPk at turn-off.

Change: MNoff 0.5 -> 1.5 um, so that the gate is low before MPk opens.

After: 3.338 V (h1 MNpb again), well_fwd 1.352 V. Not adopted: the well still reaches 2 VIN and
the edges' overshoot with the clamp's gate at 0, so no sizing of the park fixes it; the clamp's
PRE-gated device has to leave the well's swing.
