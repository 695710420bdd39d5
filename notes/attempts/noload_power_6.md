# noload_power, attempt 6

Row `noload_power` (≤ 40 µW at tt) and, through the same fixed loss, `efficiency` (≥ 60 % at
every corner). Attempts 1–5 are in the design failures' efficiency section. Schematic throughout.

Change: the drivers brought toward the architecture's section 4a budgets (r: one main kick on a
latch-only node and Cb 60 µm; l: S with the drawn 33.7 fF, Cb 34 µm; h: the off gate's pull-down
gated by the domain, DC2, a smaller domain: kick 3.5 µm, Cb 36 µm, short wires), the ring sized
by the model (C1/C2/C3 16/64/64 pF from 40/80/80, 56 pF on VOUT_L; model notes, section 1), each
level shifter beside its switch with the long wire on its VLOGIC-side input, the detector and
the dead time of the power-down work.

Before: 67.94 µW at tt (noload bench, CI run of fec6c2e). After: 55.97 µW at tt (noload bench,
`signoff sim` of the merged branches, commit 8f34d13's cells). Efficiency at ff_1v65_70c 54.40 →
59.27 % (loaded bench, same run).

## Measured, item by item (noload bench notes, tt)

| item | measured µW | architecture budget µW |
|---|---|---|
| g drivers, VIN pins (3) | 1.40 | 1.35 |
| l drivers, VIN pins (2) | 2.94 | 2.4, with their terminal part |
| in drivers, VIN pins (2) | 6.36 | 4.4 |
| r drivers, VIN pins (3) | 4.06 | 13.5, with their terminal part |
| h drivers, VIN pins (3) | 1.90 | 4.5, with their terminal part |
| flying-capacitor plates (ring nodes' steps × netlist C) | 10.22 | ≈ 11 |
| ring wiring (steps × netlist C) | 4.01 | ≈ 7 with junctions and wells |
| rest of the ring's VIN: the drivers' terminal parts (r domains on the B nodes, h and l domains from the outputs), junctions, wells, precharge | 16.53 | ring parasitics ≤ 20 in all |
| 14 level shifters' VIN pins | 3.95 | 3.4 with the enable wires |
| rest of VIN (power-down path) | 0.09 | – |
| VLOGIC pin (kit inverters, shifters' LV stages, input wires) | 1.41 | 3 with the logic |
| logic netlist | 3.08 | 3 with the VLOGIC pin |
| **total** | **55.97** | **40 (row)** |

On the bsw bench at tt a switch draws g 0.43, l 1.67, in 2.19, r 4.29, h 2.66 µW (26.4 µW for
the 13 against the 26 budgeted); in the macro the in class's VIN pins read 3.2 µW a switch, 1 µW
over the bench, its X (B3 for INa) moving where the bench holds it.

## What no driver change moves

The plates (10.2 µW), the ring's wiring (4.0), the level shifters (3.95), VLOGIC and the logic
(4.5) come to 22.7 µW; the 13 power gates' own charge, ≈ 3 fC/µm for a VIN swing over ≈ 400 µm
of gate (design review, the power table), is ≈ 7.4 µW more: ≈ 30 µW before any domain, latch,
kick or refill. The row then leaves ≈ 10 µW for all of them, where the budgets of section 4a
give ≈ 19 µW beyond the gates and this attempt's switches draw 26.4 µW on the bsw bench, ≈ 19
beyond them.

## Judgement

Not adopted as met: the row misses by 16 µW. This is the sixth recorded attempt; with the
measured items above the row needs the drivers' domains under ≈ 10 µW for all 13 switches, half
of what the architecture budgets, besides the budget misses of the h (2.66 against 1.5 µW) and l
(1.67 against 1.2 µW) classes. The next attempt is the h domain that swings less (section 4a,
ways 2 and 3); after it the row can be judged for out of reach with its best figure.
