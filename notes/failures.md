# Design failures

Each failure met while designing, with its cause and its fix. Newest last.

| # | block | failure | cause | fix |
|---|---|---|---|---|
| 1 | lvlshift | First cut drew 0.49 uW a shifter besides its load (aim 0.2 uW). | The rhigh delay resistor's own distributed capacitance (~20 fF) and an oversized latch and output stage. | Delay made by a starved long-channel hv PMOS (0.15/5.5 um) charging a few fF; every device off the turn-off path at near-minimum width: 0.22 uW at tt. |
| 2 | lvlshift | The rhigh RC dead time spread 6.8-14.2 ns over the corners, at both ends of the window. | rhigh moves -25/+25 % over the res corners and -2300 ppm/K, the same way as the gate delays. | The starved-PMOS delay: 7.0-12.4 ns over the corners (ss/ff ratio 1.8 against 2.1). |
| 3 | precharge | In power-down C1 and C2 stayed empty: only C3 was held. | R2, which joins T1 to B2, is open with every power gate clamped, so the series string C1+C2 had a floating midpoint. | A T1-B2 PMOS join (MPJ) in precharge with its n-well and off-gate on max(T1, B2) from its own maxsel, held at VIN in the hold. |
| 4 | maxsel | M falls 0.34-0.58 V below max(A, B) while \|A-B\| < \|Vtp\| (budget 0.3 V). | In that dead zone only the source-to-well diodes carry M, at C dV/dt; with ports A, B, M alone the cell has no device to hold M. | Left to the user, as the architecture states: precharge ties each M to VIN in the hold (MPH); the switches no longer use maxsel. Open as a budget miss of maxsel alone. |
| 5 | bsw | The top-plate refill through an NMOS with a bootstrapped gate (clock booster) left Cb at about VIN - Vth in the g class. | The booster's own refill device was gated by CT, which is only VIN in the g class while on, so its node refilled to VIN - Vth only. | The refill is a PMOS from VIN to CT gated by the power gate itself, which sits at GND while the switch is off. |
| 6 | bsw | At ss the g class hung half-on after turn-off: the gate stayed at 0.5 V and drew 5.7 uA DC from VIN. | The pass PMOS and the gate pull-down stack were both on: nothing lifted the pass PMOS's gate once the gate started to fall. | A small kick capacitor from ENB onto the pass PMOS's gate, a pull-up from VIN gated by ENB, and a weaker hold NMOS. |
| 7 | bsw | The h class's turn-on NMOS saw 4.44 V between gate and drain at turn-off. | It spanned from CB (at Y = 2 VIN) to the VIN-domain enable alone. | A cascode with its gate at VIN under it. |
| 8 | bsw | The l class drew ~220 fC a cycle from Y at ff. | At turn-off the bottom-plate switch grounded CB while the NMOS from Y to CB was still on (gate not yet low): a path Y -> CB -> GND. | The bottom-plate switch takes a slow-rising copy of ENB, so CB is grounded only once the gate is low. |
| 9 | bsw | Gate drive of the 13 switches is ~41 uW at tt (bsw bench), against an 8 uW budget; the no-load and efficiency rows fail. | The off gate sits at GND, so each gate swings 0 -> Y + VIN, up to 3 VIN, and the bottom plate charged to Y is dumped to GND (design review DR1). Holding the off gate at min(X, Y) conflicts with the refill PMOS, the pass PMOS's n-well on CT and the hold of its gate. | Open: the next attempt is a driver whose off level follows min(X, Y) with its own wells on max(CT, G). |
| 10 | core, lvlshift | The non-overlap bench gave 0.77 ns at tt and -0.22 ns at ff (row: at least 1 ns). | The in-class switches (66 um gates) let go ~3 ns after the others: a 1 um three-device pull-down stack. | Stack widths 3 um (in, l), 2 um (g, r, h), and the dead time from 8.6 to 9.7 ns at tt (starved PMOS 5.5 -> 6.5 um): 5.4 / 8.7 / 3.9 ns at tt / ss / ff. |
| 11 | precharge | After the T1-B2 join was added, the hold drew 139 nA at ff and 295 nA from VIN while running. | A PMOS tying the join's well to VIN pushed charge through its selector into T1/B2 whenever both sat below VIN - Vtp. | No hold device on that well: neither of its inputs is VIN; 0.015 nA at ff. |
| 12 | pitsplit_ctrl | The synthesised controller leaks ~191 nA at ff 70 C in power-down (its netlist in transistors), over the whole 150 nA row. | 44 kit cells at ff, 70 C; the architecture's 25 nA line assumed far less leakage a flop. | Open: the logic supply needs gating in power-down, with PRE held by another path. |
| 13 | bsw | Power split of the first-cut driver (bsw bench, tt): g 0.89 uW almost all from VIN at turn-off; h 4.81 uW, 3.57 of it from the terminals. Per-device probes: no current through the pass PMOS at turn-off in any class (the CR2 shoot-through is ruled out at tt); the g cycle is gate 88 fC, kick-cap node c 35 fC, local inverter 21 fC. | The gate parked at GND (swing 0 -> Y + VIN), the 4x4 um kick capacitor recharged from CT every cycle, and the bottom plate swung 0 <-> Y. | The new driver (row 15). |
| 14 | bsw | New r and h drivers: the r switch never turned off (the kick moved c by 0.06 V), the h bottom plate sat at 1.3 V while off. | Kick capacitor 9 fF against ~11 fF on c and a strong keeper; the bottom-plate NMOS gated by G, which now parks at X (>= VIN), stayed on while off. | Keepers 0.3/4-6 um, kick 3-4 um square, pass PMOS 1 um; bottom-plate NMOS gated by the latch node S (= CT on, CB off). |
| 15 | bsw, core | With the new driver the bsw bench runs at tt and ss but the whole macro (noload, tt) crawls at 1.485 us, just after the wake sequence hands over to RUN, and ngspice was stopped after 50 min. | Not found yet: a convergence trap in the first RUN cycle (isolated-well junctions or the latches starting from the power-down state are suspects). | Open. |

## Efficiency and no-load power: the gate-drive loss (design review DR1)

The rows `efficiency` and `noload_power` miss with the first-cut driver. Attempts so far:

1. First cut (the product as it stands): off gate at GND, gate swing 0 -> Y + VIN. Gate drive
   of the 13 switches ~41 uW at tt (bsw bench, sum of pgd over the instances); efficiency
   54.6-60.5 % over the corners, no-load 69.8 uW at tt (loaded and noload benches, schematic).
2. A driver holding the off gate at min(X, Y), five variants on the bsw bench alone (scratch, not
   adopted). Best: sum of gate drive 35.6 uW at tt (-18 %), R_on and DR4 kept, but the switch
   leaks 5.8 uA with X and Y swapped (DR6 fails: the discharge NMOS into X has no gate of its
   own that is low while off) and turn-off is 2-3x slower. Why so little: at turn-on a gate
   left at X sits above CT = VIN, and the pass PMOS dumps it into Cb, so the swing stays about
   VIN -> Y + VIN; the bottom plate still swings 0 <-> Y. Next: a discharge device with a
   window-only gate, the pass PMOS shut until CT >= G, and PRE's clamp reconciled with the hold.
3. A driver with the gate parked on its lower terminal (bsw bench, schematic, uncommitted to the
   macro): CB on GND for g, CB = X for r (refilled while the ground switch holds Bk), a latch
   (c, S) in the CT..CB domain flipped by a kick for l, in, h, r and h in isolated p-wells (r
   narrowed 46 -> 26 um, h 24 -> 8 um). Gate drive at tt g/l/in/r/h = 0.43/1.08/1.58/2.30/2.26 uW a
   switch, ~17.7 uW for all 13 (from 43.3), against 10; the r and h figures count the terminal
   sources at their own voltages (X of r moves 0 <-> level), the isolbox junction (~0.9 fF/um2)
   and Cb's plate on X being most of r's 1.4 uW from the terminals. Every bsw row met at
   ss_1v40_0c (R_on 171/90/90/136/458 ohm, cbq r/h 28.0/27.0, DR4 1.3475 V, DR6 0.007 nA). The
   whole macro does not yet simulate past 1.485 us (failure 15): noload, loaded and stress not
   measured with it.

