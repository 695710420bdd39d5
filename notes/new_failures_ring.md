# New design failures (ring)

| block | failure | cause | fix |
|---|---|---|---|
| bsw (l) | pgd_l 1.67 uW at tt against the 1.2 budget (bsw bench), with the drawn core's 33.7 fF on S | two long wires ran from the latch to the power device, S to the park PMOS and e to the pass PMOS, each stepping a full VIN against CT (the domain's wells under them) every cycle | MPpass, MPk, MNk and the PRE clamp beside the latch, G alone on the run (its step against CT is 0.5 VIN): pgd_l 1.36 uW at tt, hold_l_v 1.34 V at ss_1v40_0c; still over 1.2 |
| bsw (in) | pgd_in 2.19 uW at tt with S and e each on a 20 fF run to the power device (bsw bench) | as the l class: two long wires in the domain where one does | the same: G alone on the run, pgd_in 1.87 uW at tt, ron_in 92.3 ohm at ss_1v40_0c |
| bsw (r) | the r class drew 4.29 uW a switch at tt with a 26 um switch that met its 200 ohm row at 140 ohm (bsw bench, ss_1v40_0c) | the domain that rides X carries the switch's gate, its drain junction, the isolated well under it and Cb sized to its charge: each fF of it costs ~17 nW at tt | 20 um (8 fingers, well 12 um), Cb 56 um for cbq_r 26.4: ron_r 180 ohm at ss_1v40_0c, pgd_r 4.05 uW at tt; loaded ff efficiency 59.24 -> 59.48 % |
| lvlshift | trial: latch PMOS 0.15/1.0 um (from 0.15/0.4) to cut the latch's contention: p_self_uw 0.314 against 0.309 at ff_1v65_70c (lvlshift bench, scratch) | the latch's charge is its two nodes' (~10 fC an edge, 20 fC a cycle through MP1/MP2): a weaker PMOS fights for longer, so the contention charge stays with X's capacitance | dropped: the shifter's own 0.28 uW at ff is latch 0.13, dead-time node 0.06, NAND 0.07 |
| bsw (in) | trial: the CB inverter's PMOS gated by the fast ENB (the NMOS still by ENBD), to stop a crossing current on ENBD's slow rise: pgd_in 2.767 against 2.751 uW at ff_1v65_70c (bsw bench, scratch) | there was no crossing current to save: the CB pull-up carries the gate's charge through Cb (268 fC a cycle at ff, 204 fC of refill) | dropped |
| precharge | trial: devices scaled to the model-sized ring (MPT3 3.2 um, MNB3 1.6 um, MPT2 1 um, MNB1 0.5 um, MPJ 2 um): loaded ff 0.03 uW less input power (efficiency 59.492 against 59.482 %), t_c3_90 1.36 us from 1.12 at ss_1v40_0c | its PMOS wells follow their T nodes through the maxsel, so little of the precharge moves with the ring | dropped: the path is kept as built |
| bsw (g, l) | trial: narrower g (20 um) and l (48 um) power devices: pgd_g 0.297 from 0.317, pgd_l 1.186 from 1.198 uW at ss_1v40_0c, ron_g 188, ron_l 97 ohm (bsw bench, scratch) | the gate is a small part of these classes' drive at these widths; the R_on rows lose their margin for ~0.03 uW | dropped |
| bsw (l) | trial: the l and in kicks at 3 um (from 3.5) once S was off the long run: the l switch never turned off at ss_1v40_0c (hold_l_v 0.00001 V, pgd_l 11.5 uW; bsw bench, scratch); in switched, 0.03 uW less at tt | the kick still moves c less than the S inverter's trip before the keeper pulls it back, as with the drawn S at 2.8 um (failure row 50): S's own wire was not what the kick fought | kicks kept at 3.5 um |
| bsw (in), whole.py | a scratch copy of the loaded run with three 0 V meters inside each in switch (the CB pull-up, the local inverters, the refill) stopped at 2.06 us with 'timestep too small' on the ring's VIN meter (ff_1v65_70c); the same cells without them ran | not found: the added meter branches only (the same netlist runs through `signoff sim` at ss, tt and ff) | not used: the in class's excess in the macro over its bench (~0.5 uW a switch at ff) is left unlocated |
