# stress_vgs, attempt 2

Rows stress_vgs and stress_bulk (and their wake rows), stress bench at ff_1v65_70c, schematic,
with the buffered-latch driver (the kicked nodes drive only the latch; design failures, row 33)
and stress attempts 1 and 3 adopted.

Before: 3.343 V, h1's PRE clamp NMOS MNpb (gate on PRE = 0, source and bulk on the h well W),
at 5722 ns of the cold start (`signoff sim signoff/pitsplit.toml stress --corner ff_1v65_70c`,
commit 1600efb). With the driver of stress attempt 1 it read 3.263 V, when the gate park NMOS
MNoff was driven straight from the kicked node c. Supposed cause: driven from the buffer e, which
moves with S, MNoff no longer empties the gate into Y before the hold PMOS MPk (gate S) opens onto
the floating well.

Change: MNoff 0.5 -> 1.5 um, so that the gate would be low before MPk opens.

After: 3.338 V (h1 MNpb again), well_fwd 1.352 V. Not adopted, and the supposed cause is not
borne out: the well still reaches 2 VIN and the edges' overshoot with the clamp's gate at 0. The
clamp's PRE-gated device has to leave the well's swing.
