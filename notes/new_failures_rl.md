# New design failures (r and l drivers)

| block | failure | cause | fix |
|---|---|---|---|
| bsw (r) | Crossings run (commit 7cef9dd, ff MOS with cap bcs and res wcs): r_move 0.00000004 against 0.9. Reproduced on a scratch copy of the bsw bench with those model sections and that commit's r (4x4 um kicks, Cb 66 um): 3.7e-8. | Not the terminals' move: the moving-terminal r switch never turned on. Its X floats (5 kohm to GND, as a B node in the dead time), and at the enable edge ENB's kick alone (ENA followed one inverter later) moved c by 0.55 V of 1.65 V, X pulled down with it; the fast latch PMOS restored c before ENA's kick came, and MNd then held d against that kick. Cap bcs makes the kicks 10 % smaller, ff MOS makes the latch fight hardest. | c's kick sized for >= 1.2 V at ss on a c that carries only the latch (6x6 um, kick_r_v 1.24 V), d's small kick one inverter before it, MPc/MNc 0.6 um long: r_move 0.96 at that crossing (bsw bench through scripts/crossings.toml). With commit 1ba5d8f's 5x5 um kicks it already read 0.956 there. |
| bsw (r) | e buffered from c (f = not c, e = not f) with the latch at 0.5/0.45 um and 8 fF on c and d: at ss_1v40_0c the turn-off took 7.5 ns and pgd_r read 6.04 uW against 3.74 (bsw bench r parts, scratch). | c's kick was fought by MNc (gate d at a full VIN) and moved c by 0.63 V; the switch still conducted when the bench's X source fell 6 ns after the enable, and the Y source drove X. | MPc and MNc 1 um long: kick 0.94 V, turn-off 5.2 ns with the same 5x5 um kicks. |
| bsw (r) | Symmetric kicks sized for 1.2 V at ss with f's gate on c (c 8x8 um, d 6x6 um, 8 and 6 fF of wiring): pgd_r_uw 6.06 at tt against the 4.5 budget (4.89 before), kick_r_v 1.21 V (bsw bench). | On the bench each fF of kick costs ~23 nW at tt (the kicked node rides X from 0 to 1.5 VIN and back while its kick's other plate stays in the VIN domain, plus the kick's own VIN step): 4x4 / 5x5 / 6x6 um kicks read 4.23 / 4.88 / 5.63 uW; two kicks of ~6x their node came to ~150 fF. | One main kick, on c, which carries only the latch (7 fF at cap bcs: 6 fF of wiring and 1.6 fF of devices, from an AC probe); f's gate on d; d's kick 2x2 um, from an inverter stage before ENB, so it lowers the gate of MNc (MPc) before c's kick: kick_r_v 1.24 V at ss, pgd_r_uw ~4.3 at tt. |
| bsw (r) | With the main kick on c alone and MPc/MNc 1.5-2 um long, the r switch lost its gate through the bench's 5 ns terminal move at ff_1v65_70c and at ff with cap bcs (r_move 1e-6); at ss and tt it held. | c is the node low while on: its 55-65 fF kick capacitor to a static ENB holds it up while X falls, and MNc (gate d) must pull that charge, ~20 uA at ff; at 1.5-2 um length it could not, c crossed the latch's trip and the latch turned off. | d's small kick moved one inverter before c's (it weakens MNc and MPc at each edge before c's kick comes), which let MPc/MNc be 0.6 um long: r_move 0.96 at ff and at the crossing, and the switch holds a 1.5 ns move at ff and at ff with cap bcs (bsw bench r parts). With the kicks in the old order and 1 um, it held 3.5 ns but not 2.5 ns at ff. |
| bsw (r) | A three-stage local inverter chain for a sharper ENB edge: c's kick +0.025 V, but pgd_r +0.14 uW at ss and turn-off +0.6 ns (bsw bench r parts, scratch). | The two added stages' own charge and shoot-through cost more than the smaller kick saved. | Dropped: one small stage from EN, then ENA, then ENB. |
| bsw (l) | l kick 2.8 um (from 3.5) with the drawn S (33.7 fF: 8.4 fF to GND, 25.3 fF to CT): the l switch never turned off at ss_1v40_0c (S held 1.32 V above CB), pgd_l 11.1 uW (bsw bench l parts, scratch). | With the drawn S the latch's S inverter (1 um) is slow, and the smaller kick leaves c short of the trip before MNc's keeper pulls it back. | Kick kept at 3.5 um. With the drawn S and 3.5 um the l switch holds its off state at ss (c 1.55 V above CB late in the off phase) but pgd_l reads 1.66 uW at tt (1.50 with the schematic's 20 fF). |
