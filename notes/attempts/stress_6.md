# stress_bulk, attempt 2

Rows stress_bulk and stress_vgd, stress bench at ff_1v65_70c, schematic, with stress attempts 1-3
(the next worst device after the h class's MNbm1).

Before: 3.309 V, INb's latch node S over the substrate (MNs's drain, MNc's gate), for ~0.3 ns at
each turn-off. S rises 0.06-0.1 V above CT while the turn-off kick lifts c from CB by 1.2 V.

Change tried: the l and in classes' latch PMOS MPs at 0.6 um (from 1 um), taking it for the
charge that lifts S.

After: 3.314 V. The bump grows because S has less capacitance, so MPs does not cause it. S rises
with c while MNc (0.3/4 um, gate on S, on while the switch conducts) carries c's edge onto its
gate: the long keeper's gate area couples c to S. The switch rows hold at ss_1v40_0c (l turns on
0.3 ns later). Not adopted.

Next: a keeper on c with less gate area over S, or more capacitance on S tied inside the domain
(S to CB), paid for in latch speed and Cb droop; or the CB-domain NMOS of the in class in a
well on CB (design failures row 36).
