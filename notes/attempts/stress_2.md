# stress_vgs, attempt 1

Row stress_vgs and stress_wake_vgs (the worst |Vgs| of any hv device, 3.3 V), stress benches at
ff_1v65_70c, schematic.

Before: 3.367 V, the h switches' PRE clamp. MNpb has its gate on PRE (0 while running) and its
source and bulk on the isolated well W. The hold PMOS MPk (gate S, 0 while off, source on W)
reached 3.307 V. Both peaks come in the ~80 ns after each h turn-off, where W stood at 3.37 V,
0.15 V above both terminals (X = T and Y = VOUT_H, both near 2 VIN).

Cause: at turn-off X = Y, so neither cross-coupled well tie (MW1, MW2) conducts. The gate-tied ties
(MWt, MWt2) let go once G falls below X + Vt, and the fast park NMOS MNoff (gate c, kicked high)
emptied the gate into the floating well.

Change: MNoff's source moves from W to Y. While off, Y >= W and c = CT = VIN, so it conducts only
at the turn-off (c kicked to CT) or with the terminals swapped, where Y = W. MPk still holds G on W.

After: W follows its terminals. MNpb reads 3.21 V and MPk 3.20 V, and stress_vgs is 3.263 V (met);
that figure is the h refill PMOS, whose well CT reaches 3 VIN while its source sits at VIN. The
bsw rows at ss_1v40_0c are unchanged to the third digit (R_on h 448.8 ohm, cbq_h 26.52, DR4
1.3465 V, DR6 0.007 nA). At ff_1v65_70c they move within 1 % (cbq_h 28.51 -> 28.27,
R_on h 366.7 -> 366.9 ohm), and the turn-off is faster (toff_h 2.47 -> 2.28 ns). supply_order at ff_1v65_70c is met
(off_ok 1, 18 nA).

What the clamp still is: a PRE-gated NMOS in the W well, so its gate-to-well voltage while
running is W itself, at most min(X, Y) <= 2 VIN = 3.30 V at 1.65 V, with no margin for an
overshoot of W. Referring the clamp's gate to its own domain (W, or CB..CT, which reach 2-3 VIN
while running) needs a level shift of PRE into that domain. From the ground domain that takes a
stack of three or more devices, with isolated wells, since every node of the domain reaches
2-3 VIN.
