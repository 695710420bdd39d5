# New design failures (h switch driver)

| block | failure | cause | fix |
|---|---|---|---|
| bsw_h | held off at X = 0.5 VIN, Y = 2 VIN, the switch drew 831 nA from Y at tt and lifted its gate 0.10 V over X (bsw bench, off case a) | the turn-off pull-down MNoff (G to Y) was gated by e, which rests at CT = VIN while off: Vgs 0.5 VIN from the parked gate | MNoff gated by f = e only while the domain is up (MPf, gate Y); MNfy (gate Y) holds f on CB = 0 once the domain is down: 0.024 nA, 2 uV at ss_1v40_0c |
| bsw_h | held off at X = 1.5 VIN, Y = 1.89 VIN, W and the parked gate sat 0.18 V over X at ss_1v40_0c and 1.6 nA flowed from Y (bsw bench, off case b; the landed cell too) | the cross-coupled well selector's MW1 has only Y - X = 0.39 VIN (0.55 V at ss) of gate drive, under its threshold; W rides the isolation's coupling to Y | MW1 2 um wide: 3 mV, 0.35 nA at ss_1v40_0c |
| bsw_h | with the kick cut to 3 um (1 fF of wire on c) the switch stayed on through its turn-off at ss_1v40_0c (h scratch deck) | the kick moved c by 0.83 V, under the S inverter's trip | kick 3.5 um |
| bsw_h | a minimal c inverter (0.3 um PMOS) with a 2.5 um kick did not turn on at ss_1v40_0c (h scratch deck) | the 0.3 um PMOS could not lift S, loaded by the bottom-plate NMOS and the e inverter, before the keeper restored c | c inverter kept at 1 um / 0.3 um |
| bsw_h | keepers at 2 um length stopped the switching at ss_1v40_0c and drew 2.89 uW at tt (h scratch deck) | the stronger keeper restores c before S flips, and fights each edge | keepers kept at 4 um |
| bsw_h | the stress bench's cold start stopped at 1.90 us (timestep too small on h1's W, ff_1v65_70c) | MW1 at 2 um against MW2 at 0.3 um, with the W-X capacitor: an unequal cross-coupled selector on a stiff well node | MW2 2 um as well |
| bsw_h | the light domain followed the turn-on kick 0.10 V under GND (Y - CB 3.305 V on MNfy, Vgd 3.316 V on MNbm1; stress bench, ff_1v65_70c) | ENBD, an inverter of EN, fell before ENB and let CB float before the kick arrived | own local inverter with ENBD's NMOS 0.3/5 um: CB held through the kick, -0.05 V; Vgd 3.290 V |
| bsw_h | the W-X capacitor at 10 um stalled the stress bench's cold start at 127 ns (ff_1v65_70c) | not found; 8 um runs | 8 um: h1's MNpb 3.284 V (3.323 V before) |
| bsw_h | the h gate drive stays at 2.66 uW at tt against 1.5 (bsw bench) | the domain still swings 2 VIN twice a cycle; the kick that flips the latch at ss (3.5 um, ~19 fF, 0.7 VIN on c) swings with it (~0.7 uW), Cb's plate ~0.5 uW, the gate and the latch's refill ~0.6 uW from VIN | none in the switched plate; a domain that swings less (architecture section 4a, ways 2 and 3) |
