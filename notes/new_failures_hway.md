# Design failures: the h switch drive (rows for the design failures table)

| block | failure | cause | fix |
|---|---|---|---|
| bsw_h | S inverter's NMOS 0.6 um (from 0.3) with the kick cut to 3 um: pgd_h 2.08 -> 2.34 uW, ton_h 10.5 -> 15.5 ns at ss_1v40_0c, pgd_h_on 0.05 -> 0.63 uW (bsw bench) | the smaller kick left c part-way down at turn-on; the wider MNs then conducted against MPs until the 4 um keeper pulled c to CB, all through the on window | dropped; MNs 0.3 um, kick 3.5 um |
| bsw_h | isolation NWell of the CB well moved from CT to Y (to stop its junction to the substrate swinging 2 VIN, 0.38 uW of pgd_h at tt by what-if): the bsw bench stopped at 99.5 ns, timestep too small on the DR6 instance's enable node (tt) | not traced; the DR6 case holds Y at 0 through the supply ramp, so the CB well's junction to Y is the likely node (with no parasitic bipolar in the isolbox model it must stay reverse-biased) | dropped; the NWell stays on CT |
| bsw_h3 (H3, way 2) | first cut (CB on Y while on, on X through an NMOS gated by e while off; park NMOS G -> W gated by e): on H3's ring levels 4.47 uW at tt against 4.33 for bsw_h on the same levels (scratch copy of the bsw bench); at ss_1v40_0c it never turned on (gate 0.36 V over X) | while on with X still rising to 2 VIN, CB on Y put e a full 1.5 VIN over W = X: the park NMOS fought the pass PMOS, Cb lost 111 fC a cycle, refilled from T3 at 1.5-2 VIN; at ss the park device most likely won the fight | CB on W = min(X, Y) while on (NMOS gated by S, in the well): e = W, the park NMOS sees Vgs 0 |
| bsw_h3 | second cut (CB on W while on): 4.13 uW at tt against 4.33 (-0.2); at ss_1v40_0c the domain collapsed, Cb at 0.31 V and CB 0.62 V above X, the switch never conducted | the refill's lower PMOS was gated by CB and the CB-to-X NMOS by e: both need a live domain, so a domain that started low never recovered (each waits for the other) | both gated from the ring: the refill PMOS by X, the CB-to-X NMOS by RF = X + VIN (RF = VIN under X = 2 VIN while on): 3.48 uW at tt against 4.33, 1.84 at ss against 2.50, Cb ratio 31.0 / 29.9, R_on 375 / 447 ohm (scratch) |
| bsw_h3 | third cut wired as H3 in the core: the stress bench's cold start stalled at 1.68 us (ff_1v65_70c, no progress after 35 min; stopped), and the loaded bench's at the same 1.68 us (ff_1v65_70c, stopped after 33 min; noload at tt and function at ss_1v40_0c ran); the bsw bench with bsw_h3 beside the other classes, and a deck of bsw_h3 alone, stopped at 372 ns (timestep too small, tt) | the deck's stop is the held-off case with Y under X (without it the deck runs): the CB-to-W device was gated by S, which sits at CB = X there, so it tied CB to W = Y while the RF-gated device tied CB to X. The stress stall was not traced; a cold start has Y under X the same way | CB-to-W device gated by G (W + VIN while on, W while off): the deck runs (own bench, bsw_h3); the stress bench not rerun |
| bsw_h3 | with the CB-to-W device gated by G, held off at X = VIN, Y = 0.3 V, RF = 2 VIN with no enable edge: 3.56 uA from RF into Y (bsw_h3 bench, tt; limit 10 nA) | the latch powers up on: Cb fills from RF while the kick holds c at ENB = VIN = CB, so c sits at the bottom of the domain; on, the pass PMOS feeds G while the park NMOS (gate e = CB, over W = Y) pulls it to Y. bsw_h powers up off because its CB is GND while off and c is held at CT = VIN | not found by the deadline: a power-up state that does not rest on CB's level (bsw_h3 left out of the core; commits dbefb2f and 29d3378 hold it) |
