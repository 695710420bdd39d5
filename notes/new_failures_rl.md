# New design failures (r and l drivers)

| block | failure | cause | fix |
|---|---|---|---|
| bsw (r) | Crossings run (commit 7cef9dd, ff MOS with cap bcs and res wcs): r_move 0.00000004 against 0.9. Reproduced on a scratch copy of the bsw bench with those model sections and that commit's r (4x4 um kicks, Cb 66 um): 3.7e-8. | Not the terminals' move: the moving-terminal r switch never turned on. Its X floats (5 kohm to GND, as a B node in the dead time), and at the enable edge ENB's kick alone (ENA follows one inverter later) moved c by 0.55 V of 1.65 V, X pulled down with it; the fast latch PMOS restored c before ENA's kick came, and MNd then held d against that kick. Cap bcs makes the kicks 10 % smaller, ff MOS makes the latch fight hardest. | Kicks sized to each node for >= 1.2 V at ss (c 8x8 um, d 6x6 um), the latch half that fights c's kick 1 um long, a faster ENB (2.4/0.8 um): r_move 0.959 at that crossing (the same bench); with commit 1ba5d8f's 5x5 um kicks it already read 0.956 there. |
| bsw (r) | e buffered from c (f = not c, e = not f) with the latch at 0.5/0.45 um and 8 fF on c and d: at ss_1v40_0c the turn-off took 7.5 ns and pgd_r read 6.04 uW against 3.74 (bsw bench r parts, scratch). | c's kick was fought by MNc (gate d at a full VIN) and moved c by 0.63 V; the switch still conducted when the bench's X source fell 6 ns after the enable, and the Y source drove X. | MPc and MNc 1 um long (they also hold c through the move): kick 0.94 V, turn-off 5.2 ns with the same 5x5 um kicks. |
| bsw (r) | The r budget (4.5 uW a switch at tt, architecture section 4a) is not reached with the kicks that design review DC3 asks for: pgd_r_uw 6.06 at tt (4.89 before) with kick_r_v 1.21 V at ss_1v40_0c (bsw bench). | On the bench each fF of kick costs ~23 nW at tt (the kicked node rides X from 0 to 1.5 VIN and back while its kick's other plate stays in the VIN domain, plus the VIN step): 4x4 / 5x5 / 6x6 um kicks read 4.23 / 4.88 / 5.63 uW. A 1.2 V step at 1.40 V needs each kick ~6x its node (c: 7.2 fF of wiring at cap bcs plus ~3 fF of gates: ~97 fF drawn). The bench's X swing (0 -> 1.5 -> 0 VIN, half the sum of squares 2.25 VIN^2) is larger than the ring's (1.75 for R1, R2, 0.75 for R3), which the design review's estimate used. | Open: a kicked node well under 8 fF of wiring (each fF of c's wiring costs ~6 fF of kick, ~0.14 uW), or the budget read against the ring's swing. |
| bsw (l) | l kick 2.8 um (from 3.5) with the drawn S (33.7 fF: 8.4 fF to GND, 25.3 fF to CT): the l switch never turned off at ss_1v40_0c (S held 1.32 V above CB), pgd_l 11.1 uW (bsw bench l parts, scratch). | With the drawn S the latch's S inverter (1 um) is slow, and the smaller kick leaves c short of the trip before MNc's keeper pulls it back. | Kick kept at 3.5 um. With the drawn S and 3.5 um the l switch holds its off state at ss (c 1.55 V above CB late in the off phase) but pgd_l reads 1.66 uW at tt (1.50 with the schematic's 20 fF). |
