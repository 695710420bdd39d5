# bsw_pgd_h, attempt 1: the h switch's drive against 1.5 uW a switch

Row `bsw_pgd_h` (<= 1.5 uW at tt, architecture section 4a; design review DC1). Schematic, bsw
bench and scratch copies of it. Before: 2.657 uW at tt (CI run of 8f34d13 on a clean clone;
2.657 on this branch), 2.076 at ss_1v40_0c, 3.223 at ff_1v65_70c. After: the same (bsw_h kept for
all three switches).

## Where the switched plate's 2.66 uW goes (bsw bench's h switch, tt, what-if copies)

| item | uW | how measured |
|---|---|---|
| VIN pin: the kick's VIN step, the local inverters, Cb's refill of the gate and the latch | 0.57 | pgd_h_vin_uw |
| the domain's swing, 0 to 2 VIN twice a cycle, from Y | 2.09 | pgd_h_y_uw |
| of it: Cb's Metal5 plate (13.2 fF) | 0.51 | the plate at 1 aF |
| of it: the CB well's isolation to the substrate (isolbox 6 x 5 um, NWell on CT) | 0.38 | no isolbox |
| of it and of the VIN pin: the wire loads (22 fF in all) | 0.44 | every wire at 1 aF |
| left: the kick (3.5 um, 19 fF) swinging with the domain, and the junctions | 0.87 | remainder |

Floor of the switched plate (way 1): with the wires, plate and well as drawn and a kick that
still flips the latch at ss (design failures: 3 um does not), about 1.9 uW. 1.5 is out of its reach.

## The three ways

| way | switch | measured or estimated, tt | verdict |
|---|---|---|---|
| 1, cut further | all | smaller kick with a stronger S inverter: 2.34 uW at ss (from 2.08); the isolation on Y: the bench stops (design failures) | no cut found; floor ~1.9 |
| 2, domain rides X, refill from X + VIN | H3 (T2, refill from T3) | 3.61 uW on H3's ring levels against 4.33 for bsw_h on the same levels (X's own junctions in both): -0.72 uW (bsw_h3 bench, tt; 1.84 against 2.50 at ss for the cut before). Wired as H3: no-load 54.93 uW at tt (from 55.93), cold start met at ss_1v40_0c in 3.8 us | not landed: held off with Y under X and no enable edge, its latch powers up on (3.56 uA); the stress bench's cold start stalled with the cut before (design failures) |
| 2 | H1 (T3, refill from VOUT_H or T2 in phase 3 only) | a refill from a node only VIN over X in one phase needs a device that blocks in the other off phase, where CT stands VIN over it: no single gate level does both | not built |
| 2 | H2 (T1) | no node at T1 + VIN in either off phase | not possible |
| 3, static domain on VOUT_H from a VOUT_H + VIN pump | all | Cb's charge a cycle (80-110 fC measured on the bsw_h3 cuts, ~55 fC on bsw_h) refilled at 3 VIN: 0.7-1.4 uW a switch before the pump's own plates and losses, with PD1-PD3 to meet | not built: no clear gain over way 1 |

bsw_h3 stands in commit 29d3378 (subcircuit, its bench benches/bsw_h3.sp and rows) and is
removed after it. What it needs: a power-up state of its latch that holds with Y under X and no
enable edge, then the stress and stress_pd benches at ff_1v65_70c with it in the core.

The way-2 gain is the domain's smaller ride (half-sum of squares 1.75 VIN^2 against 4 VIN^2 a
cycle) less the refill, which the ring pays at 1.5-2 VIN a coulomb in place of VIN.
