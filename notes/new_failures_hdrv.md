# New design failures (h switch driver)

| block | failure | cause | fix |
|---|---|---|---|
| bsw_h | held off at X = 0.5 VIN, Y = 2 VIN, the switch drew 831 nA from Y at tt and lifted its gate 0.10 V over X (bsw bench, off case a) | the turn-off pull-down MNoff (G to Y) was gated by e, which rests at CT = VIN while off: Vgs 0.5 VIN from the parked gate | MNoff gated by f = e only while the domain is up (MPf, gate Y); MNfy (gate Y) holds f on CB = 0 once the domain is down: 0.024 nA, 2 uV at ss_1v40_0c |
| bsw_h | held off at X = 1.5 VIN, Y = 1.89 VIN, W and the parked gate sat 0.18 V over X at ss_1v40_0c and 1.6 nA flowed from Y (bsw bench, off case b; the landed cell too) | the cross-coupled well selector's MW1 has only Y - X = 0.39 VIN (0.55 V at ss) of gate drive, under its threshold; W rides the isolation's coupling to Y | MW1 2 um wide: 3 mV, 0.35 nA at ss_1v40_0c |
| bsw_h | with the kick cut to 3 um (1 fF of wire on c) the switch stayed on through its turn-off at ss_1v40_0c (h scratch deck) | the kick moved c by 0.83 V, under the S inverter's trip | kick 3.5 um |
| bsw_h | a minimal c inverter (0.3 um PMOS) with a 2.5 um kick did not turn on at ss_1v40_0c (h scratch deck) | the 0.3 um PMOS could not lift S, loaded by the bottom-plate NMOS and the e inverter, before the keeper restored c | c inverter kept at 1 um / 0.3 um |
| bsw_h | keepers at 2 um length stopped the switching at ss_1v40_0c and drew 2.89 uW at tt (h scratch deck) | the stronger keeper restores c before S flips, and fights each edge | keepers kept at 4 um |
