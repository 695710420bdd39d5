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
| 12 | pitsplit_ctrl | The synthesised controller leaks ~191 nA at ff 70 C in power-down (its netlist in transistors), over the whole 150 nA row. | 44 kit cells at ff, 70 C; the architecture's 25 nA line assumed far less leakage a flop. | The controller, its 14 kit inverters and the shifters' LV input stages sit on a cut rail VLC behind an hv PMOS header (lheader) whose gate goes to VIN in power-down (0.14-0.39 V above its source); PD is held in the VIN domain (pdshift, vlcpor, the shifters' hold inputs). pdn at ff_1v65_70c with the netlist behind the header in the same run: 3.37 nA (VIN 3.36, VLOGIC 0.01), from 235. |
| 13 | layout (hsw_iso) | signoff's LVS of the isolated-well switch stops: "in the schematic, XISO uses isolbox, which is neither a defined subcircuit nor a device of the kit" (signoff 1.6c). | tool: signoff sends a cell holding isolbox to the kit's KLayout deck, but its schematic reader has no device kind for isolbox; the kit's diodes.lib in spice.include changes nothing. | Open, reported (tool). Standing in: signoff's pex check matches the project's extraction (build/pex) to the schematic with netgen, uniquely; the kit's deck run by hand pairs every device and net. |
| 14 | layout (bsw_h_floor) | Kit DRC: 2 x M2.d (Metal2 area under 0.144 um2) at the X and G via pads of the isolated-well switch, in the floor unit where no wire lengthens them (hsw_iso was clean). | Pads 0.4 x 0.30 um and 0.35 x 0.32 um (0.12 and 0.11 um2). | iso_nmos draws both pads 0.5 um long (0.15 and 0.16 um2): 0 errors in both cells. |
| 15 | layout (hsw_iso) | The kit's KLayout LVS deck (run by hand) reports the port NI missing: the isolbox's NWell terminal lands on an unnamed net of its own, not on the labelled contact ring; every device and net pairs otherwise. | Kit deck: nBuLay is connected only to the isolbox's terminal, and the ring's n+ under Recog.diode is not an ntap, so no metal reaches the isolation net. | Open, reported (kit deck; signoff's LVS will meet it once row 13 is mended). The schematic keeps NI on the isolbox alone so that the nets still pair; with --ignore_top_ports_mismatch the deck passes. |
| 16 | layout (extract.py) | On a cell whose substrate carries no label (the h floor unit), the restored isolbox's bulk terminal went to `sub!` while Magic's capacitors to the substrate went to `sub`: two nets for one substrate. | The .ext file names the substrate `sub!`; ext2spice drops the '!' of a global name. | Each net of the isolbox is looked up as ext2spice writes it (with and without the '!'), and a name found in neither form stops the script. |
| 17 | vlcpor | The first cut-rail detector (an inverter-sized Schmitt trigger from VIN) rose at 1.05 V at ss_1v40_0c and 1.23 V at ff_1v65_70c, against VLOGIC of 1.14 and 1.26 V there: no margin, and none at all for VLOGIC 5 % low. | Its feedback NMOS (0.3/0.45 um, VIN to the NMOS stack's midpoint) was as strong as the stack, so it lifted the rising trip close to VIN - Vtp. | Feedback NMOS 0.15/1 um, stack 0.3-0.6/0.45 um: rising trip 0.87-0.91 V at the three corners. |
| 18 | vlcpor | With that Schmitt trigger the VIN pin drew ~20 nA at ff while running and 131 nA while the cut rail decayed in power-down (VLC 1.16 V). | The PMOS stack (0.3/0.4 um, gate on VLC) sees VIN - VLC = 0.4-0.5 V of gate drive, and while DETN is low its feedback PMOS grounds the stack's midpoint: a path VIN -> stack -> feedback PMOS -> GND. | PMOS stack 0.15/3 um and feedback PMOS 0.15/4 um: 0.2 nA while running at ff, 3.7 nA with VLC at 1.16 V; falling trip 0.44-0.52 V. |
| 19 | vlcpor | The hold let go 7 ns before the controller's reset did (ss), against the order that design review PC3 asks. | RST_N's inverter (on VLC, threshold ~VLC/2) and HOLD's (on VIN, ~VIN/2) both took DONEN, the slow edge of the inverter on the delay node: the higher threshold tripped first. | DONEN squared by two inverters; RST_N from the squared edge, HOLD two inverters after it: HOLD falls 0.4 ns after RST_N rises at every corner. |
| 20 | bsw | Power split of the first-cut driver (bsw bench, tt): g 0.89 uW almost all from VIN at turn-off; h 4.81 uW, 3.57 of it from the terminals. Per-device probes: no current through the pass PMOS at turn-off in any class (the CR2 shoot-through is ruled out at tt); the g cycle is gate 88 fC, kick-cap node c 35 fC, local inverter 21 fC. | The gate parked at GND (swing 0 -> Y + VIN), the 4x4 um kick capacitor recharged from CT every cycle, and the bottom plate swung 0 <-> Y. | The new driver (row 15). |
| 21 | bsw | New r and h drivers: the r switch never turned off (the kick moved c by 0.06 V), the h bottom plate sat at 1.3 V while off. | Kick capacitor 9 fF against ~11 fF on c and a strong keeper; the bottom-plate NMOS gated by G, which now parks at X (>= VIN), stayed on while off. | Keepers 0.3/4-6 um, kick 3-4 um square, pass PMOS 1 um; bottom-plate NMOS gated by the latch node S (= CT on, CB off). |
| 22 | bsw, core | With the new driver the bsw bench runs at tt and ss but the whole macro (noload, tt) crawls at 1.485 us, just after the wake sequence hands over to RUN, and ngspice was stopped after 50 min. | Not found yet. With the power-down path of the macro, a rerun at tt (noload) stopped at 1.884 us with 'timestep too small' while the ring drew a steady 0.81 mA from VIN: a through path in the first RUN cycles (a driver left half on, or two switches on together). | Found with a ring bench of ideal enables (scratch): rows 27-29. |
| 23 | layout (core) | The core drawn from the attempt-3 driver (commit b7507d4, not in the product): first kit DRC 168 x M1.d, 117 x M2.e, 75 x M4.e. | Strip via pads cut to the finger's width; the gate via placed for M2.b, not M2.e. | Strip pads 0.29 x 0.34 um, gate via 0.24 um from strip 0: 0 errors; 0.038 mm2; the project's extraction matches its schematic (248 devices, 116 nets). |
| 24 | layout (core) | On that core, gate_drive_h read -0.022 x VIN at tt: no h switch turned on in the macro run and VOUT_H stayed at ~0. | Not found: the attempt-3 driver it was drawn from does not run in the macro (row 22). | Open with that driver; the core is redrawn from whichever driver the macro adopts. |
| 25 | layout (core) | signoff's LVS of that core stopped at the schematic's 121 cparasitic wire-load estimates (ideal elements that can't be drawn). | A drawn block's schematic drops its wire loads (they are extracted). | Open: the loads leave bsw.spice and core.spice with the drawn core; the isolbox item (row 13) stays after that. |
| 26 | bsw, ring, lvlshift, precharge | The well-junction row (stress benches at ff_1v65_70c, schematic) reads 0.723 V over a cold start and 0.735 V over a wake, against 0.3 V: 71 of the 1012 junctions of the 506 HV MOS forward-bias. | Four causes. (a) MPct's source is VIN and its n-well is CT: during the supply ramp CT lags VIN and charges through that p+/n-well junction (0.53-0.72 V, ~130 ns, every class). (b) At the first phase after the precharge or the hold, La pulls T1 into the empty VOUT_L before G1 conducts, and C1 kicks its bottom plate B1 to -0.70 V (-0.73 V at wake): the n+ of G1, R1 and the precharge's MNb1 on B1 forward-bias to the grounded bulk, and so do G1's driver nodes CB, c, c0 by capacitive coupling (0.59-0.64 V for ~5 ns). (c) The level shifters' node d dips to -0.62 V for ~23 ns at each edge. (d) The precharge's maxsel and T-side PMOS wells lag their sources by 0.43-0.54 V. | Open. Directions: MPct's well on max(VIN, CT), as design review PC1 asks of the driver's PMOS wells; G1 (and G2, G3) conducting before the first phase's other switches, or La held off for the first phase; the level shifter's d node and the precharge wells to be found on their own benches. |
| 27 | bsw (in) | Ring with ideal enables, tt: the run crawled at the end of the first RUN cycle's Phi1 (1.333 us) and never reached 1.335 us; with the first-cut in or h switch in its place it ran through. | The in class's bottom-plate inverter took ENB, so CB fell to 0 at the enable's edge while G still sat at X + VIN: G stood ~1.5 V above CT, and the pass PMOS's drain-to-well junction (well on CT) and its reversed channel carried the gate's charge into Cb. The cell's own comment said ENBD. | The inverter takes ENBD (slow-rising): CB falls once G is parked; 2 us of the ring in 16 s. |
| 28 | bsw (r) | Ring with ideal enables, tt, rated loads: VOUT_L 0.397 x VIN (row 0.44); B2 stood 0.3 V above T1 through Phi1. | R2 turned off at the Phi3 -> Phi1 edge, inside its on window: X (B2) falls by VIN there, and the latch node c, held by a 24 fF kick capacitor to the static ENB and a weak keeper (0.3/6 um), stayed behind, so c rose by ~k VIN against X, as a turn-off kick does. A strong keeper (0.5/0.45 um) held it but then no kick turned the switch off (2.3 mA through the ring); 0.3/1.5 um worked at tt and ff and failed at ss, 0.3/2.5 um failed at ff. | The r latch became (c, d), a cross-coupled pair of 0.5/0.45 um NMOS and 0.3/0.4 um PMOS, kicked from both enable polarities (ENB -> c, ENA -> d, 4x4 um each): the move is common mode to the two nodes, the enable edge differential. Ring at tt/ss/ff: 65.6/67.7/63.0 % (ring alone). The bsw bench gained the case (row bsw_r_move: 0.960 at ss_1v40_0c; the single-kick latch reads 0.000003). |
| 29 | bsw (h) | Ring with ideal enables, ss_1v40_0c: 'timestep too small' at 1.084 us, trouble with node h1.w (the h switch's well). | The well was tied to X alone while the gate was high; with VOUT_H still below T3 at start-up (terminals swapped), that tie fought the cross-coupled selector's tie to Y and left the well between them (0.84 V, X 1.48 V, Y 0.46 V); the node carried nothing else but junctions and stopped the integration. | A second tie, w to Y gated by G (XMWt2, 0.5/0.45 um): the well sits on both terminals while the switch conducts. 6 us at ss in 2.5 min. |
| 30 | bsw (r) | The r class's Cb ratio fell to 21.6 at ss_1v40_0c (row 25) with the (c, d) latch. | The second kick and the cross-coupled pair take ~25 % more charge from Cb at each edge. | Cb 46 -> 52 um square: 27.3. |
| 31 | core, bsw | The core redrawn to the adopted switch (commits c2c2e1f, c29200c, not in the product: kit DRC clean, 48,927 um2, the project's extraction matches the schematic, 266 devices, 122 nets) read gate_drive_h -0.0175 x VIN at tt on its extraction (drive bench; 0.960 on the schematic core): no h gate rose and VOUT_H stayed at 2 mV. | The drawn wiring on the h latch nodes, 30.2 fF on c and 29.5 fF on S (Magic), against the schematic's 0.5 fF each: the 4x4 um kick capacitor (~25 fF) moved c by 0.60 V instead of 1.20 V and the latch never flipped. With only those two loads raised in the schematic the row reads -0.0002, with 10 fF each -0.0003. c joins the CT n-well, the W well, the CB well and the kick capacitor; every kicked node of that drawing carries 23-30 fF (c, d of r; c of in, l, h). The schematic's wire-load estimates on the kicked nodes are far too small, so its figures for the kicked latches are optimistic. | Open: a turn-on that holds with ~30 fF on its kicked nodes (a kick in proportion to the node, or a path that needs no kick), the schematic's loads taken from the extraction, then the drawing keeps those nodes short. |
| 32 | benches (whole.py) | A drive run read no enable window: every h enable sat at VIN and the ring never switched, and the bench still printed a figure. | The controller's d_cosim library was not built; ngspice printed "d_cosim failed to load simulation binary" and went on without the controller, and whole.py did not stop on that message. | whole.py treats that message (and "Cannot open shared library") as a failed run. |
| 33 | bsw | With the wiring of a drawn core on the kicked latch nodes (the schematic with 10 or 15 fF on c and d, bsw bench at ss_1v40_0c) the l, r and h switches stopped switching (R_on 4.9 kohm for r, the h gate never rose). Bigger kicks that flip through 30 fF (8x8 um) cost 4-5 uW more a switch (r 6.3, h 6.4 uW at ss): a kick capacitor holds the class's level in the on state and is recharged from it every cycle, and Cb's ratio fell to 11. | Each kicked node joined, besides the latch, the pass PMOS and the gate park, which lie across the cell by the power device: its wiring spanned the wells. | The kicked nodes drive only the latch; an inverter e = not S (r: not d) drives the pass PMOS and the gate park, and carries the long wires. The kicks hold with up to ~8 fF on their nodes. Wire loads of a drawn core on S and e (5 fF to GND, 15 fF to CT each) take charge from Cb: Cb r 55 -> 66 um, h 32 -> 40 um for the 25x ratio. bsw rows met at ss, tt and ff (bsw bench, schematic). |
| 34 | bsw (h) | stress_vgs 3.367 V at ff_1v65_70c: the PRE clamp's MNpb (gate PRE = 0, source and bulk on W) and the hold PMOS MPk (gate S = 0) at 3.307 V, for ~80 ns after each h turn-off; W stood 0.15 V above both terminals, its junctions forward-biased. | At turn-off X = Y = 2 VIN, so neither cross-coupled well tie conducts, and the gate-tied ties let go once G < X + Vt. MNoff parked the gate onto the floating well, and the gate's charge lifted W. | MNoff's source moves to Y; W stays the hold's node through MPk, and with the terminals swapped MNoff ties G to Y = W. The gate's charge goes into VOUT_H: MNpb 3.21 V, MPk 3.20 V, stress_vgs 3.263 V (the h refill PMOS, CT at 3 VIN against VIN). The bsw rows are unchanged at ss and ff (attempt record stress_2). |
| 35 | bsw (h) | stress_bulk 3.380 V and stress_vgd 3.348 V at ff_1v65_70c: h2's bottom-plate NMOS MNbm1, drain on VOUT_H, bulk CB 0.18 V below ground and gate S at -0.15 V, for ~1 ns at each turn-on. | The turn-on kick pulls c down 1.2 V. Through the gates of MPpass and MPs and the junctions on c it pulls the whole CT..CB domain (~30 fF to ground) down ~0.18 V, just after ENBD has released CB and before S lifts CB to Y. By construction MNbm1 spans Y to that domain, 2 VIN while off. | Open. Holding CB through the kick (a slow-falling gate on the bottom-plate pull-down) halves the dip, but costs Cb 2.3-3.3 mV of droop: DR4 then fails at ss (attempt record stress_5). Direction: a hold that does not draw on Cb, sized with the kick capacitor. |
| 36 | bsw (in) | 3.309 V for ~3 ns at each INb turn-off at ff_1v65_70c: MNs's drain and MNc's gate (the latch NMOS on CT) over the substrate. | The in class's CT reaches 2 VIN while on, and the turn-off kick lifts the domain by another ~0.09 V; MNs and MNc sit on the substrate. | Open. Direction: an isolated well on CB for the in class's CB-domain NMOS. Its cost: c's n+ forward-biases against that well when CB rises at turn-on, as the h class's MNc does (row 36). |
| 37 | bsw (h, in) | well_fwd 1.41 V at ff_1v65_70c: the h latch node c stands 1.1-1.4 V above its n-well (CT) for ~10 ns after each turn-off and 1.1 V below CB after each turn-on; the in class's c is 0.7 V above CT. | c is held by its kick capacitor to the ground-referenced ENB. When CB falls (turn-off) or rises (turn-on) by 2 VIN, the weak keepers (MPc, MNc, 0.3/4 um) cannot move c's ~24 fF with the domain, so the junctions carry that charge. A much weaker bottom-plate pull-down (MNcb2 0.3/3 um: CB falls in 5 ns, not 3) took it only to 1.14 V, and it slows the refill. | Open: with the kick capacitors' sizing. Directions: a kick referenced inside the domain, or a keeper that is strong only while the domain moves (attempt record stress_4). |
| 38 | pitsplit_ctrl, bsw (r), precharge | Device stress at ff_1v65_70c (stress benches, schematic): R1's power NMOS at 3.470 V across T3-B1 over a cold start and 3.562 V over a wake, in the first PHI1, with B1 at -0.42 V while T3 sat near 2 VIN. | R2 could not conduct in the first PHI1. In the precharge its X (B2) sits at the C1+C2 string's midpoint (~2/3 VIN), where its refill PMOS (gate on G = X) sees ~0.5 V: its Cb held 0.38 V (CT 1.51 V). The refresh, every enable off, left B2 there. La then drew the empty VOUT_L's inrush from T1 through C1 alone, and G1 (139 ohm at ff) let B1 fall. | The controller's refresh turns the ground switches on (every B node at GND, so R2's Cb charges to VIN), and in a fourth refresh cycle R2 joins T1 to B2 at GND, which empties C1. The first PHI1 then charges C1 from T1 and pushes B1 up, not down. R1 reads 3.271 V (cold) and 3.385 V (wake) with the ground switches alone. With the join it reads 3.256 V at wake, its steady-state 2 VIN (attempt records stress_1, stress_3). The function bench's post-processor takes the first rising edge of a G enable as the start of RUN, so with the ground switches on in the refresh it reads ok 0 (phases out of order, an overlap at the refresh). Its outputs and start-up are as before: 1.902 and 0.4596 of VIN, 3.34 us at ss_1v40_0c. The bench needs to start its checks at ready, as the nonoverlap bench does. |
| 39 | layout (core) | The core's first drawing of the buffered-latch driver (commit 35828b0: each latch at its cell's right end, its PMOS in the row's NWell over the whole channel) put 6.3-8.1 fF on c and 10.8 fF on r's d; the drive bench read gate_drive_h 0.886 x VIN at tt on its extraction, VOUT_H stayed at VIN. | Every latch riser crossed the whole channel (14-19 rails), the kick capacitor's top-plate via stack stood beside the latch with the kicked rail running across the latch to it, and the rails of the latch NMOS sources (X, CB) ran into the latch. | The latch PMOS in an NWell of their own just over the latch's few rails, the rails from the NMOS row's edge, the latch NMOS's well strips to the well's tie ring, the kick stack on the latch's own riser, r's e inverter on the gate bar of MNc/MPc: c 4.4-5.3 fF, r's d 7.4-7.8 fF; gate_drive_h 0.919 at tt (commit 299eec7). Tighter latch rails (0.24 um), the PMOS gate bars on the far side, and the e inverter joined to MNc past MNd by poly each raised the kicked nets and were left out. |
| 40 | layout (core) | Kit DRC on the kick stacks standing on the latch's risers: 82 x V3.b (Via3 space 0.22 um) and 3 x M3.b (Metal3 notch 0.21 um), then 6 x TM1.b (TopMetal1 space 1.64 um). | The riser's own Via3 at its rail sat among the stack's Via3 cuts; in r the stack's Metal3 pad came 0.155 um under the gate pad of the same net (d the top latch rail); the two r kick stubs' TopMetal1 came 1.35 um apart. | A riser leaves out its Via3 where a stack of its net joins it; d below ENA; the second stub kept 1.64 um from the first: 0 errors. |
| 41 | layout (core), bsw (r) | r's kicked nodes stay above the 5 fF aim: c 5.3 fF, d 7.4 fF (below the 8 fF at which its latch still switches in the switch schematic). | The r latch holds six devices and two kick capacitors inside the isolbox on X: each kicked net has three or four risers over the isolated well (2-3 fF of its wiring couples to the well and the nBuLay under it), the cross-coupled pair interleaves c and d, and each kick capacitor's top plate brings its TopMetal1 stub, TopVia1 island and via stack (1.5-2 fF, 0.6 fF of it to the substrate). | Open: larger r kick capacitors in the switch schematic for ~8 fF of wiring on d, or fewer devices on d. |
| 42 | layout (core), bsw (l) | With the drawn core the macro does not run at ss_1v40_0c: drive bench (commits 299eec7, 4a89a13) VOUT_H 0.7-1.2 V after 7 us, while gate_drive_h reads 0.938 and 0.913 (it measures the gate against the lower terminal, VOUT_H). At tt VOUT_H was 2.52 V and rising at 7 us (299eec7), 2.86 V (4a89a13), against 2.97 V by 3 us on the schematic core. | 299eec7 at tt (latch nodes probed, scratch deck): R1's latch did not flip at its turn-on kick (c fell 0.5 V, d rose 0.11 V), its ENB and ENA carrying 18 fF each of 80 um rails from the local inverters at the cell's left end to the kick capacitors at its right end, slow edges against the latch's restoring PMOS. 4a89a13 at ss_1v40_0c: the l switch's latch does not hold its off state (after the turn-off kick c rises to 1.58 V and falls back to CB within 25 ns); its S carries 33.7 fF of wiring against the schematic's 20 fF. | The local inverters of every class beside the latch (ENB, ENA 5-11 fF): VOUT_H settles at tt (2.86 V, 4a89a13). Open at ss: the l latch's hold with the drawn S (S shorter, or the schematic's keeper and S loads from this extraction), and a drive row that cannot read met while VOUT_H is below its level. |
| 43 | bsw (r) | A CI run on a clean clone (commit de776b8, schematic) read nonoverlap -1491 ns at ss_1v40_0c and -245 ns on one of the 20 mismatch samples at tt: an r switch at level 0 (the nonoverlap bench's R1-R3, X = 0) stayed on through its turn-off and conducted for ~1.5 us. | The r latch's kicks (4x4 um, ~25 fF) against 5 fF of wiring on c and d and the e inverter's gate on d moved the nodes by ~0.73 VIN, 1.0 V at 1.40 V: too little to flip the strong cross-coupled pair at ss (with 0.5 fF on c and d, or 5x5 um kicks, the same run reads 4.05 ns). | Kicks 5x5 um (~38 fF) in r, and Cb 66 -> 68 um for its ratio (26.1 at ss); the core's drawing follows (r ck 5, cb 68). |
| 44 | pitsplit_ctrl (stock flow) | With the RTL's 15 kit cells marked dont_touch before floorplanning, the flow stopped in its timing-driven global placement: "InsertBufferBeforeLoads: Load pin 'g_out2\[0\].u_in/A' is dont_touch" (ODB-1211, RSZ-3006). | OpenROAD will not insert a buffer at a pin of a dont_touch instance, and the placement's repair buffers `run`, which feeds ten of those gates. | No dont_touch: the platform's MATCH_CELL_FOOTPRINT keeps every resize within the gate's function, port buffers are left out (DONT_BUFFER_PORTS), and flow/run.py fails unless each of the 15 is placed by its name with its function; the flow resized none of them. |
| 45 | bsw (r) | Crossings run (commit 7cef9dd, ff MOS with cap bcs and res wcs): r_move 0.00000004 against 0.9. Reproduced on a scratch copy of the bsw bench with those model sections and that commit's r (4x4 um kicks, Cb 66 um): 3.7e-8. | Not the terminals' move: the moving-terminal r switch never turned on. Its X floats (5 kohm to GND, as a B node in the dead time), and at the enable edge ENB's kick alone (ENA followed one inverter later) moved c by 0.55 V of 1.65 V, X pulled down with it; the fast latch PMOS restored c before ENA's kick came, and MNd then held d against that kick. Cap bcs makes the kicks 10 % smaller, ff MOS makes the latch fight hardest. | c's kick sized for >= 1.2 V at ss on a c that carries only the latch (6x6 um, kick_r_v 1.24 V), d's small kick one inverter before it, MPc/MNc 0.6 um long: r_move 0.96 at that crossing (bsw bench through scripts/crossings.toml). With commit 1ba5d8f's 5x5 um kicks it already read 0.956 there. |
| 46 | bsw (r) | e buffered from c (f = not c, e = not f) with the latch at 0.5/0.45 um and 8 fF on c and d: at ss_1v40_0c the turn-off took 7.5 ns and pgd_r read 6.04 uW against 3.74 (bsw bench r parts, scratch). | c's kick was fought by MNc (gate d at a full VIN) and moved c by 0.63 V; the switch still conducted when the bench's X source fell 6 ns after the enable, and the Y source drove X. | MPc and MNc 1 um long: kick 0.94 V, turn-off 5.2 ns with the same 5x5 um kicks. |
| 47 | bsw (r) | Symmetric kicks sized for 1.2 V at ss with f's gate on c (c 8x8 um, d 6x6 um, 8 and 6 fF of wiring): pgd_r_uw 6.06 at tt against the 4.5 budget (4.89 before), kick_r_v 1.21 V (bsw bench). | On the bench each fF of kick costs ~23 nW at tt (the kicked node rides X from 0 to 1.5 VIN and back while its kick's other plate stays in the VIN domain, plus the kick's own VIN step): 4x4 / 5x5 / 6x6 um kicks read 4.23 / 4.88 / 5.63 uW; two kicks of ~6x their node came to ~150 fF. | One main kick, on c, which carries only the latch (7 fF at cap bcs: 6 fF of wiring and 1.6 fF of devices, from an AC probe); f's gate on d; d's kick 2x2 um, from an inverter stage before ENB, so it lowers the gate of MNc (MPc) before c's kick: kick_r_v 1.24 V at ss, pgd_r_uw ~4.3 at tt. |
| 48 | bsw (r) | With the main kick on c alone and MPc/MNc 1.5-2 um long, the r switch lost its gate through the bench's 5 ns terminal move at ff_1v65_70c and at ff with cap bcs (r_move 1e-6); at ss and tt it held. | c is the node low while on: its 55-65 fF kick capacitor to a static ENB holds it up while X falls, and MNc (gate d) must pull that charge, ~20 uA at ff; at 1.5-2 um length it could not, c crossed the latch's trip and the latch turned off. | d's small kick moved one inverter before c's (it weakens MNc and MPc at each edge before c's kick comes), which let MPc/MNc be 0.6 um long: r_move 0.96 at ff and at the crossing, and the switch holds a 1.5 ns move at ff and at ff with cap bcs (bsw bench r parts). With the kicks in the old order and 1 um, it held 3.5 ns but not 2.5 ns at ff. |
| 49 | bsw (r) | A three-stage local inverter chain for a sharper ENB edge: c's kick +0.025 V, but pgd_r +0.14 uW at ss and turn-off +0.6 ns (bsw bench r parts, scratch). | The two added stages' own charge and shoot-through cost more than the smaller kick saved. | Dropped: one small stage from EN, then ENA, then ENB. |
| 50 | bsw (l) | l kick 2.8 um (from 3.5) with the drawn S (33.7 fF: 8.4 fF to GND, 25.3 fF to CT): the l switch never turned off at ss_1v40_0c (S held 1.32 V above CB), pgd_l 11.1 uW (bsw bench l parts, scratch). | With the drawn S the latch's S inverter (1 um) is slow, and the smaller kick leaves c short of the trip before MNc's keeper pulls it back. | Kick kept at 3.5 um. With the drawn S and 3.5 um the l switch holds its off state at ss (c 1.55 V above CB late in the off phase) but pgd_l reads 1.66 uW at tt (1.50 with the schematic's 20 fF). |
| 51 | bsw_h | held off at X = 0.5 VIN, Y = 2 VIN, the switch drew 831 nA from Y at tt and lifted its gate 0.10 V over X (bsw bench, off case a) | the turn-off pull-down MNoff (G to Y) was gated by e, which rests at CT = VIN while off: Vgs 0.5 VIN from the parked gate | MNoff gated by f = e only while the domain is up (MPf, gate Y); MNfy (gate Y) holds f on CB = 0 once the domain is down: 0.024 nA, 2 uV at ss_1v40_0c |
| 52 | bsw_h | held off at X = 1.5 VIN, Y = 1.89 VIN, W and the parked gate sat 0.18 V over X at ss_1v40_0c and 1.6 nA flowed from Y (bsw bench, off case b; the landed cell too) | the cross-coupled well selector's MW1 has only Y - X = 0.39 VIN (0.55 V at ss) of gate drive, under its threshold; W rides the isolation's coupling to Y | MW1 2 um wide: 3 mV, 0.35 nA at ss_1v40_0c |
| 53 | bsw_h | with the kick cut to 3 um (1 fF of wire on c) the switch stayed on through its turn-off at ss_1v40_0c (h scratch deck) | the kick moved c by 0.83 V, under the S inverter's trip | kick 3.5 um |
| 54 | bsw_h | a minimal c inverter (0.3 um PMOS) with a 2.5 um kick did not turn on at ss_1v40_0c (h scratch deck) | the 0.3 um PMOS could not lift S, loaded by the bottom-plate NMOS and the e inverter, before the keeper restored c | c inverter kept at 1 um / 0.3 um |
| 55 | bsw_h | keepers at 2 um length stopped the switching at ss_1v40_0c and drew 2.89 uW at tt (h scratch deck) | the stronger keeper restores c before S flips, and fights each edge | keepers kept at 4 um |
| 56 | bsw_h | the stress bench's cold start stopped at 1.90 us (timestep too small on h1's W, ff_1v65_70c) | MW1 at 2 um against MW2 at 0.3 um, with the W-X capacitor: an unequal cross-coupled selector on a stiff well node | MW2 2 um as well |
| 57 | bsw_h | the light domain followed the turn-on kick 0.10 V under GND (Y - CB 3.305 V on MNfy, Vgd 3.316 V on MNbm1; stress bench, ff_1v65_70c) | ENBD, an inverter of EN, fell before ENB and let CB float before the kick arrived | own local inverter with ENBD's NMOS 0.3/5 um: CB held through the kick, -0.05 V; Vgd 3.290 V |
| 58 | bsw_h | the W-X capacitor at 10 um stalled the stress bench's cold start at 127 ns (ff_1v65_70c) | not found; 8 um runs | 8 um: h1's MNpb 3.284 V (3.323 V before) |
| 59 | bsw_h | the h gate drive stays at 2.66 uW at tt against 1.5 (bsw bench) | the domain still swings 2 VIN twice a cycle; the kick that flips the latch at ss (3.5 um, ~19 fF, 0.7 VIN on c) swings with it (~0.7 uW), Cb's plate ~0.5 uW, the gate and the latch's refill ~0.6 uW from VIN | none in the switched plate; a domain that swings less (architecture section 4a, ways 2 and 3) |
| 60 | precharge | Entering power-down from RUN (PD mid-phase, no ground switches first), PRE pulled the precharge PMOS gates to GND with their wells and sources still near 2 VIN: MPT2 2.62 V gate-drain in Φ3, MPT3 2.27 V in Φ1, MPJ 2.15 V gate-source in Φ2 (stress_pd bench, ff_1v65_70c, no load); with the ring frozen at its phase levels, 3.30 V (pcentry bench) (design review DC5). | The PRE stack under each gate (two 0.3/0.45 um NMOS) outpulled the gate's pull-up MPU at any well level, so the gate fell to GND at once, whatever the ring's nodes were. | The stack's lower device 0.15/4 um: MPU, whose gate PRE brings to VIN, holds each gate near its well while M > VIN + 0.91-0.98 V, so the gate falls only once the B NMOS have grounded the ring's bottoms and M has come down; the entry's gate stress is at most 1.74 V on the stress_pd bench and 2.47 V with the ring frozen (pcentry, ff_1v65_70c); C3 to 90 % in 1.08 / 1.37 / 1.00 us (tt / ss / ff, from 1.08 / 1.37 / 1.00). |
| 61 | vlcpor | The cut-rail detector let go of the hold only once VLC fell to 0.33-0.45 V (vlcpor bench, slow ramp; 0.44-0.52 V in the first measurement), while the shifters' LV stages need ~0.9 V: between the two they sit half-driven with the hold not yet on (design review, smaller findings). | A Schmitt trigger whose PMOS stack has its gate on VLC: with VIN - VLC at 0.26-0.5 V near the trip it carries pA to nA, and its feedback PMOS pulled the stack's midpoint to GND, so the falling trip sat far under the rising one. | A long NMOS stack on VLC (0.15/16 um x 2) against a PMOS stack held on (0.15/20 um x 2, gate at GND): VIN rises with the fast corner as the thresholds fall, so the trip stays within ~50 mV over the corners; hysteresis from a third pull-down enabled by GO. Rising 1.017-1.067 V, falling 0.955-1.016 V at the three corners; 40-73 nA from VIN while running, 0.002-0.064 nA in power-down. |
| 62 | vlcpor | Trial: hysteresis from a long feedback PMOS (0.15/160-300 um, gate on GO) onto DETN read 0.1-0.17 V and moved with the ramp's rate. | Its gate capacitance (~100 fF) hung on DETN, a node carried by tens of nA: the trip lagged the ramp. | The feedback is a third pull-down whose long device has its gate on VLC (driven) and only a short enable device (0.15/0.45 um, gate GO) on DETN. |
| 63 | vlcpor | Trial: an always-on source follower from VIN onto the NMOS stack's midpoint (the Schmitt's feedback device with its gate on VIN) raised the trip to 0.93-0.97 V but drew 0.6-9 uA while running and spread the falling trip over 0.61-0.86 V. | The follower conducts whenever VLC is up. | Not used (row above). |
| 64 | lvlshift (bench) | The turn-on delay read -238.91 ns at ss, 1.65 V, 70 C (crossings). | The bench's pairing: this shifter has no hold, and while the supplies ramp OUT pulses to 0.86 V before VLOGIC lifts the latch's NMOS, so counting edges from 0 paired a CTL edge with an earlier OUT edge. | Edges counted from 2.2 / 2.3 us; out_ramp_max_v reports the pulse: 11.09 ns there. |
| 65 | lvlshift | nonoverlap read 1.77 ns at ff_1v65_70c (INa opens, G2 closes) against the architecture's 2 ns. | The dead time (7.83 ns at ff) barely outlasts the in switch's turn-off there. | A minimum MOS load on D (0.15/0.45 um): dead time 9.06 / 11.02 / 15.72 ns (ff / tt / ss); nonoverlap 2.99 ns at ff_1v65_70c. |
| 66 | vlcpor | The stress bench's cold start read 7.98 V across the detector's hysteresis devices MD4B and MD5B at 160 ns (ff_1v65_70c), in the supply ramp. | MD5B was one 0.15/100 um hv NMOS: at that length the kit's model drove the 0.3 fF node DNB to 7.98 V, which no supply reaches (scratch deck of the stress run to 0.4 us). | Five 0.15/20 um devices in series, the same W/L: DNB at most 0.42 V over the cold start; trips 0.945-1.004 V falling, 1.017-1.067 V rising (vlcpor bench). Open: at the power-down release the stack still reads 6.67 V vds, 5.56 V vgs (stress_wake, CI run of 8f34d13 on a clean clone): the stack is to be redrawn. |
| 67 | benches (whole.py) | A warm start of the steady-state runs (flying capacitors and outputs set by .ic at t = 0, then the wake from reset) stopped at 1.31 us with 'timestep too small' on a level shifter's node (noload, tt); with only the outputs set, or the T nodes charged over grounded B nodes, it ran, but VOUT_L fell 0.25 V in the supply ramp and the outputs settled no sooner than from a cold start's 3 us. | A node charged at t = 0 while VIN is still 0 is not a state the macro can be in: B2 at VIN/2 under an empty r domain, VOUT_L above the l driver's wells. | Dropped: the runs keep their cold start; each refuses a window whose outputs still move (drift of the period means over 5.5-6.5 us above 2 mV; ss_1v40_0c moves 1.2 mV with the model-sized ring). |
| 68 | vlcpor | With the hysteresis device as five 0.15/20 um NMOS in series (gate on VLC), stress_wake read vds and bulk 6.669 V, vgs and vgd 5.564 V on MD5B4/MD5B5 at 2507 ns, the power-down release (ff_1v65_70c); alone in a scratch deck with VLC stepping to 1.26 V in 5 ns the stack's nodes reached 7.31 V (DNB4) and 3.34 V (DNB3), and the main stack's midpoint DN 2.19 V. | Each node between two long devices gated by VLC (DNB1-4, DN) is held by nothing while VLC = 0, and carries ~0.3 fF. At a VLC step the kit's quasi-static charge model asks the channel's drain share of each device at once, and in saturation that share does not shrink as the drain rises, so the node runs away; with the kit's non-quasi-static model (rfmode=1) the same stack stays under 1.2 V. The same charge, dumped back when VLC falls in 50 ns at an entry, pulled the nodes and DETN to -0.60..-0.74 V (junctions forward), and the VIN ramp pulled the PMOS stack's midpoint DP to -1.97 V. | Detector redrawn with no node between two devices that are off together: one 0.15/26 um NMOS on VLC (no inner node), a PMOS pair 8 + 40 um held on, the 8 um shorted by a GO-gated PMOS for the hysteresis, so DP sits at VIN whenever the rail is down. stress_wake at ff_1v65_70c: vds 3.244, vgs 3.269, vgd 3.280, bulk 3.269 V, all set by the core (R1's MS, H1's MNpb, H2's MNbm1), the detector's own worst 1.729 V at the release; stress at ff_1v65_70c unchanged (3.244/3.269/3.280/3.269 V); trips 0.997-1.064 V rising, 0.937-1.008 V falling (vlcpor bench). |
| 69 | vlcpor | Trial of that redraw without a capacitor on DETN: DETN fell to -0.62 V in the 200 ns VIN ramp (the NMOS's bulk-drain junction forward) and rose 0.13 V over VIN at the release (scratch deck of the stress_wake steps, ff_1v65_70c). | The 40 um PMOS's and the 26 um NMOS's channel charge is taken from DETN, ~1.5 fF, held only by tens of nA. | 5 fF MIM from DETN to VIN (Metal5 plate on VIN): DETN within -0.13..+0.09 V of the rails over the ramp, release and a 50 ns entry (scratch, ff_1v65_70c); vlcpor step_excursion_v 0.155-0.218 V with the macro's 30 ns entry (0.553-0.637 V before the redraw); -0.251 V in stress_pd at ff_1v65_70c; it moves the trips 4-8 mV outward and the release 0.02-0.11 us later. 10 fF held it within 0.10 V but moved the falling trip 13-15 mV. |
| 70 | vlcpor | Trial of that redraw with the NMOS at the old stack's 32 um and the shorted PMOS at 12.7 um: rising trip 1.106-1.108 V at tt and ss_1v40_0c, over the 1.09 V row. | With its midpoint held at VIN while the rail is down, the 40 um PMOS has no body effect and pulls harder than the old floating pair did. | NMOS 26 um, shorted PMOS 8 um: rising 0.997-1.064 V, falling 0.937-1.008 V. |
| 71 | bsw (l) | pgd_l 1.67 uW at tt against the 1.2 budget (bsw bench), with the drawn core's 33.7 fF on S | two long wires ran from the latch to the power device, S to the park PMOS and e to the pass PMOS, each stepping a full VIN against CT (the domain's wells under them) every cycle | MPpass, MPk, MNk and the PRE clamp beside the latch, G alone on the run (its step against CT is 0.5 VIN): pgd_l 1.36 uW at tt, hold_l_v 1.34 V at ss_1v40_0c; still over 1.2 |
| 72 | bsw (in) | pgd_in 2.19 uW at tt with S and e each on a 20 fF run to the power device (bsw bench) | as the l class: two long wires in the domain where one does | the same: G alone on the run, pgd_in 1.87 uW at tt, ron_in 92.3 ohm at ss_1v40_0c |
| 73 | bsw (r) | the r class drew 4.29 uW a switch at tt with a 26 um switch that met its 200 ohm row at 140 ohm (bsw bench, ss_1v40_0c) | the domain that rides X carries the switch's gate, its drain junction, the isolated well under it and Cb sized to its charge: each fF of it costs ~17 nW at tt | 20 um (8 fingers, well 12 um), Cb 56 um for cbq_r 26.4: ron_r 180 ohm at ss_1v40_0c, pgd_r 4.05 uW at tt; loaded ff efficiency 59.24 -> 59.48 % |
| 74 | lvlshift | trial: latch PMOS 0.15/1.0 um (from 0.15/0.4) to cut the latch's contention: p_self_uw 0.314 against 0.309 at ff_1v65_70c (lvlshift bench, scratch) | the latch's charge is its two nodes' (~10 fC an edge, 20 fC a cycle through MP1/MP2): a weaker PMOS fights for longer, so the contention charge stays with X's capacitance | dropped: the shifter's own 0.28 uW at ff is latch 0.13, dead-time node 0.06, NAND 0.07 |
| 75 | bsw (in) | trial: the CB inverter's PMOS gated by the fast ENB (the NMOS still by ENBD), to stop a crossing current on ENBD's slow rise: pgd_in 2.767 against 2.751 uW at ff_1v65_70c (bsw bench, scratch) | there was no crossing current to save: the CB pull-up carries the gate's charge through Cb (268 fC a cycle at ff, 204 fC of refill) | dropped |
| 76 | precharge | trial: devices scaled to the model-sized ring (MPT3 3.2 um, MNB3 1.6 um, MPT2 1 um, MNB1 0.5 um, MPJ 2 um): loaded ff 0.03 uW less input power (efficiency 59.492 against 59.482 %), t_c3_90 1.36 us from 1.12 at ss_1v40_0c | its PMOS wells follow their T nodes through the maxsel, so little of the precharge moves with the ring | dropped: the path is kept as built |
| 77 | bsw (g, l) | trial: narrower g (20 um) and l (48 um) power devices: pgd_g 0.297 from 0.317, pgd_l 1.186 from 1.198 uW at ss_1v40_0c, ron_g 188, ron_l 97 ohm (bsw bench, scratch) | the gate is a small part of these classes' drive at these widths; the R_on rows lose their margin for ~0.03 uW | dropped |
| 78 | bsw (l) | trial: the l and in kicks at 3 um (from 3.5) once S was off the long run: the l switch never turned off at ss_1v40_0c (hold_l_v 0.00001 V, pgd_l 11.5 uW; bsw bench, scratch); in switched, 0.03 uW less at tt | the kick still moves c less than the S inverter's trip before the keeper pulls it back, as with the drawn S at 2.8 um (failure row 50): S's own wire was not what the kick fought | kicks kept at 3.5 um |
| 79 | bsw (in), whole.py | a scratch copy of the loaded run with three 0 V meters inside each in switch (the CB pull-up, the local inverters, the refill) stopped at 2.06 us with 'timestep too small' on the ring's VIN meter (ff_1v65_70c); the same cells without them ran | not found: the added meter branches only (the same netlist runs through `signoff sim` at ss, tt and ff) | not used: the in class's excess in the macro over its bench (~0.5 uW a switch at ff) is left unlocated |
| 80 | bsw_h | S inverter's NMOS 0.6 um (from 0.3) with the kick cut to 3 um: pgd_h 2.08 -> 2.34 uW, ton_h 10.5 -> 15.5 ns at ss_1v40_0c, pgd_h_on 0.05 -> 0.63 uW (bsw bench) | the smaller kick left c part-way down at turn-on; the wider MNs then conducted against MPs until the 4 um keeper pulled c to CB, all through the on window | dropped; MNs 0.3 um, kick 3.5 um |
| 81 | bsw_h | isolation NWell of the CB well moved from CT to Y (to stop its junction to the substrate swinging 2 VIN, 0.38 uW of pgd_h at tt by what-if): the bsw bench stopped at 99.5 ns, timestep too small on the DR6 instance's enable node (tt) | not traced; the DR6 case holds Y at 0 through the supply ramp, so the CB well's junction to Y is the likely node (with no parasitic bipolar in the isolbox model it must stay reverse-biased) | dropped; the NWell stays on CT |
| 82 | bsw_h3 (H3, way 2) | first cut (CB on Y while on, on X through an NMOS gated by e while off; park NMOS G -> W gated by e): on H3's ring levels 4.47 uW at tt against 4.33 for bsw_h on the same levels (scratch copy of the bsw bench); at ss_1v40_0c it never turned on (gate 0.36 V over X) | while on with X still rising to 2 VIN, CB on Y put e a full 1.5 VIN over W = X: the park NMOS fought the pass PMOS, Cb lost 111 fC a cycle, refilled from T3 at 1.5-2 VIN; at ss the park device most likely won the fight | CB on W = min(X, Y) while on (NMOS gated by S, in the well): e = W, the park NMOS sees Vgs 0 |
| 83 | bsw_h3 | second cut (CB on W while on): 4.13 uW at tt against 4.33 (-0.2); at ss_1v40_0c the domain collapsed, Cb at 0.31 V and CB 0.62 V above X, the switch never conducted | the refill's lower PMOS was gated by CB and the CB-to-X NMOS by e: both need a live domain, so a domain that started low never recovered (each waits for the other) | both gated from the ring: the refill PMOS by X, the CB-to-X NMOS by RF = X + VIN (RF = VIN under X = 2 VIN while on): 3.48 uW at tt against 4.33, 1.84 at ss against 2.50, Cb ratio 31.0 / 29.9, R_on 375 / 447 ohm (scratch) |
| 84 | bsw_h3 | third cut wired as H3 in the core: the stress bench's cold start stalled at 1.68 us (ff_1v65_70c, no progress after 35 min; stopped), and the loaded bench's at the same 1.68 us (ff_1v65_70c, stopped after 33 min; noload at tt and function at ss_1v40_0c ran); the bsw bench with bsw_h3 beside the other classes, and a deck of bsw_h3 alone, stopped at 372 ns (timestep too small, tt) | the deck's stop is the held-off case with Y under X (without it the deck runs): the CB-to-W device was gated by S, which sits at CB = X there, so it tied CB to W = Y while the RF-gated device tied CB to X. The stress stall was not traced; a cold start has Y under X the same way | CB-to-W device gated by G (W + VIN while on, W while off): the deck runs (own bench, bsw_h3); the stress bench not rerun |
| 85 | bsw_h3 | with the CB-to-W device gated by G, held off at X = VIN, Y = 0.3 V, RF = 2 VIN with no enable edge: 3.56 uA from RF into Y (bsw_h3 bench, tt; limit 10 nA) | the latch powers up on: Cb fills from RF while the kick holds c at ENB = VIN = CB, so c sits at the bottom of the domain; on, the pass PMOS feeds G while the park NMOS (gate e = CB, over W = Y) pulls it to Y. bsw_h powers up off because its CB is GND while off and c is held at CT = VIN | not found by the deadline: a power-up state that does not rest on CB's level (bsw_h3 left out of the core; commits dbefb2f and 29d3378 hold it) |
| 86 | benches (whole.py), ring | With the ring re-sized to 16/56/56 pF the loaded bench refused its ss_1v40_0c run: VOUT_H's period means moved 2.194 mV over the 5.5-6.5 us window (at most 2 mV); ff_1v65_70c read 60.15 %. | Less flying capacitance on C2 and C3: the cold start's last tail at the slow corner is longer. | Runs to 7.5 us (window 6.5-7.5 us) settled it (0.30 mV at ss_1v40_0c); dropped with the re-sizing (row 87), the runs keep 6.5 us. |
| 87 | ring | With C1/C2/C3 16/56/56 pF and 72 pF on VOUT_L every run of the whole macro at tt stopped with 'timestep too small' on H2's gate (function at 1.82 us, wake at 4.40 us, supply_order at 7.23 us, loaded, model and the four loaded mismatch samples; CI run on a clean clone of a167c66); ss_1v40_0c and ff_1v65_70c ran (efficiency 65.02 and 60.14 %). | Not found: the runs at the other corners and the block benches ran; the step fails on the h switch's gate as H2 switches. | Dropped: the ring stays 16/64/64 pF with 56 pF; the efficiency row stays pending at 59.93 %. |
| 88 | bsw (r, l, in), whole.py | With the re-sizing taken out, loaded mismatch sample 1 at tt still stopped with 'timestep too small' on H2's gate at 1.816 us (the same place), with the 20 um r switch, the l and in drivers' single run (rows 71-73) and the loaded run's meters inside the core; samples 2 and 3 ran (62.69, 62.75 %). | Not found in the time: the h switch is unchanged; the ring's dynamics at the start of RUN changed with the r, l and in drivers. | Taken out: the drivers, whole.py and the fault patch as in the CI run of 8f34d13 (pgd_l 1.67, pgd_in 2.19, pgd_r 4.29 uW); rows 71-73 stand as tried. |
| 89 | vlcpor | With VLOGIC at 1.14 V and VIN at 1.65 V the detector never flipped at 0 C (tt and ss): HOLD stayed at VIN, no phase ran, and the macro never started; its falling trip read 0.845-0.889 V at 70 C, VIN 1.40 V (vlcpor bench, signoff sim at VIN 1.40/1.65 V, 0/70 C, VLOGIC 1.14 V; the locked corners pair the cold corner with VIN 1.40 V). | The pull-up was a long PMOS pair with its gate on GND, so its current grew with VIN (trip +0.43 V/V), and the pull-down one 0.15/26 um NMOS on VLC whose current at 1.0 V moves +55 % from 0 to 70 C (trip -1.7 mV/C): the two moved the rising trip 0.89-1.16 V over the stated ranges. | Both strings made of short devices, which sit near their zero-tempco point at the trip: 10 NMOS 0.3/4 um on VLC (-3 % from 0 to 70 C) against 53 PMOS 0.3/1 um held on (-14 %), the hysteresis three of the 53: rising 0.950-1.121 V, falling 0.917-1.089 V over VIN 1.40-1.65 V, 0-70 C and every corner (vlcpor bench, rows vlcpor_*_range). The VIN term stays (~0.12 V of the spread). Tried: single long NMOS (2/200 to 4/400 um) against PMOS strings, 1-6 mV of margin to the window after the hysteresis; an NMOS degenerated by a VIN-gated device (VIN term 78 mV, but 175 mV over temperature); an lv pair on VLC (no gain at mid-rail). The NMOS string's nodes, held by nothing with VLC = 0, went to -0.63 V at the 30 ns entry (as row 68): 7 fF MIM from each to GND, 0.24 V at most. |
| 90 | vlcpor | With 10 fF on each of the NMOS string's nodes, plate on VIN, the CI run on a clean clone of 1eb7e70 gave no vout_h, vout_l or model_vout_h at ss_1v40_0c: VOUT_H still moved 6.3 mV over 5.5-6.5 us, and the cold start took 4.37 us (3.66 before). | The caps lifted the string's nodes with VIN in the supply ramp, and the string (~100 nA) then drained ~130 fC before DETN could fall: DETN fell 0.94 us after the ramp at ss_1v40_0c against 0.16 us with the plates on GND (scratch deck of the cold start). | 7 fF to GND: DETN at 0.17 us, HOLD at 0.78 us there. With 10 fF to GND one vlcpor run (ff, 70 C, VIN 1.65 V, VLC 1.14 V) had stopped with 'timestep too small' at the hold's release; at 7 fF all fifteen runs end. |
| 91 | bsw (h), whole macro | At ss, VIN 1.40 V, 70 C and 50 C every whole-macro run stopped with 'timestep too small': in the supply ramp at 0.17 us on H3's gate, and, with the detector before row 89, 2 us after the wake on H2's well. | H's p-well W stood 0.31 V over its isolation NWell on VOUT_H, a junction the kit's isolbox model takes in reverse bias only: with VOUT_H empty, W rose with X (T, lifted in the ramp) through the 8 um W-X capacitor while X lay under MW2's threshold; after the wake the gate's ties held W midway between X and VOUT_H. | Open (pending rows wake_ss_hot, wake_ss_50c, vout_h_ss_hot, vout_l_ss_hot); the trials in rows 92-96. |
| 92 | bsw (h) | Trial: the isolation NWell on its own node NW = max(X, Y), a cross-coupled PMOS pair (1/0.4 um), lifted with VIN by 6 um in the ramp. The hot wake (4.04 us at 70 C, 3.97 us at 50 C) and loaded bench (1.870, 0.4453 x VIN, run 7.5 us) ran with no isolbox junction forward (signoff sim and the CI run of a8a8a19, schematic); the bsw bench stopped at 70-106 ns at every corner. | The bench ramps the h instances' X and Y together from 0: neither PMOS conducts, NW lagged a diode under X while W followed X, 0.35 V forward. With Y leading X in that ramp the bench ran. | Taken out with row 96. |
| 93 | bsw (h) | Trials for X and Y rising together: a VIN-gated PMOS from Y to NW (0.26 V) drew 5.1 uA in the DR6 case at ff; a 6 um NW-Y capacitor left 0.35 V; 12 um NW-VIN stopped the cold start at ff at 1.81 us on xh2.w. | The PMOS conducts whenever NW = X stands a threshold over VIN; the capacitor to Y holds NW down while Y is low; the larger one leaves NW behind X through the 1 um pair. | Not adopted. |
| 94 | bsw (h) | Trials on the well, NW left on Y: a VIN-gated NMOS from W to Y drew 8.7 uA in off case a at ff; without the W-X tie and with the W-X capacitor at 4 um (0.18 V in the hot ramp) W lagged X by 0.45-0.56 V at each turn-off and h1's PRE clamp MNpb read 3.313 V (stress, ff_1v65_70c). | The NMOS conducts whenever W = X lies under VIN - Vt; the capacitor keeps W on X's falling edge and under the gate's rising one. | Not adopted. |
| 95 | bsw (h) | With NW = max(X, Y), W lost its junction to a held node: entering power-down in phase 1 at no load, MNpb read 3.307 V (stress_pd, ff_1v65_70c). | W then follows the gate's edge over X and VOUT_H. | W-X capacitor 10 um: 3.290 V (CI run of a8a8a19); 9 um: 3.298 V (scratch deck). |
| 96 | bsw (h), benches (nonoverlap) | The CI run of a8a8a19 on a clean clone (NW = max(X, Y), W-X 10 um) read nonoverlap -153 ns at tt and -409 ns at ff_1v65_70c; at 9 um the nonoverlap bench at ff stopped at 1.65 us on xh1.w. | At 10 um the capacitor's current into X at the edge before H1 turns on reached -1.01 uA, over the bench's 1 uA conduction threshold at H1's X; the bench also ramps X and Y together (row 92). | Rows 92-95 taken out, the cell as in 18307f0; the crossing stays open. |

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

3. A driver with the gate parked on its lower terminal (bsw bench, schematic; not adopted: the macro does not
   converge with it): CB on GND for g, CB = X for r (refilled while the ground switch holds Bk), a latch
   (c, S) in the CT..CB domain flipped by a kick for l, in, h, r and h in isolated p-wells (r
   narrowed 46 -> 26 um, h 24 -> 8 um). Gate drive at tt g/l/in/r/h = 0.43/1.08/1.58/2.30/2.26 uW a
   switch, ~17.7 uW for all 13 (from 43.3), against 10; the r and h figures count the terminal
   sources at their own voltages (X of r moves 0 <-> level), the isolbox junction (~0.9 fF/um2)
   and Cb's plate on X being most of r's 1.4 uW from the terminals. Every bsw row met at
   ss_1v40_0c (R_on 171/90/90/136/458 ohm, cbq r/h 28.0/27.0, DR4 1.3475 V, DR6 0.007 nA). The
   whole macro does not yet simulate past 1.485 us (failure 22): noload, loaded and stress not
   measured with it.
4. Attempt 3 mended (rows 27-30): the in bottom plate on ENBD, the r latch (c, d) kicked from
   both enable polarities with Cb 52 um square, the h well tied to both terminals while on.
   Gate drive at tt g/l/in/r/h = 0.43/1.08/1.58/2.74/2.42 uW a switch, ~22 uW for all 13 (bsw
   bench). The whole macro (schematic, loaded bench): efficiency 62.1 % tt, 64.3 % ss_1v40_0c,
   59.2 % ff_1v65_70c; VOUT_H 1.902-1.929 x VIN, VOUT_L 0.460-0.473 x VIN; no-load 57.3 uW at
   tt, of which the ring (13 switches' drivers, precharge, plates and wells) 48.7, level
   shifters 5.1, VLOGIC 0.7, logic 2.9. Adopted: every figure above is better than the first
   cut's; efficiency at ff and no-load still miss. What remains is the ring's 48.7 uW against
   the architecture's 20 (plates) + 10 (drivers): the drivers' 22 uW (r 8.2, h 7.3 for three
   each: Cb's bottom plate and the isolbox junction on X swing with the ring, and the kicks,
   ~0.23 uW each) and ~27 uW of plates, wells and precharge.
5. Attempt 4 with the kicked latch nodes kept local (row 33): an inverter e carries the long
   wires in place of the kicked node, the schematic carries the wire loads that a drawn core gave
   (S and e 5 fF to GND and 15 fF to CT each, the kicked nodes 5 fF), and Cb grows for them (r
   66 um, h 40 um). Gate drive at tt g/l/in/r/h = 0.43/1.49/2.17/4.16/3.75 uW a switch, ~32 uW
   for all 13 (bsw bench); the whole macro (schematic, loaded bench, `signoff sim` at each corner,
   commit d326d5d): efficiency 59.0 % tt, 59.7 % ss_1v40_0c, 56.0 % ff_1v65_70c; VOUT_H
   1.891-1.925 x VIN, VOUT_L 0.456-0.471 x VIN; no-load 65.1 uW at tt (ring 56.5). Adopted: the
   figures of attempt 4 rested on 0.5 fF of wiring on nodes that a drawing gives ~30 fF, with
   which its latches do not switch at all (row 31); these are the first figures that a drawn
   core can keep. With those loads and the larger Cb, r's drive rose from 2.74 to 4.16 uW and
   h's from 2.42 to 3.75 uW a switch at tt: the wiring of the floating domains' nodes is now a
   leading item of the drivers' power.
6. The drivers toward the architecture's section 4a budgets (rows 45-59), the ring sized by the
   model (C1/C2/C3 16/64/64 pF, 56 pF on VOUT_L), the shifters beside their switches: gate drive
   at tt g/l/in/r/h = 0.43/1.67/2.19/4.29/2.66 uW a switch, 26.4 uW for all 13 (bsw bench); the
   whole macro (schematic, `signoff sim` of commit 8f34d13's cells): efficiency 59.27 % at
   ff_1v65_70c, no-load 55.97 uW at tt. Adopted. Its item-by-item analysis is in
   notes/attempts/noload_power_6.md; h (2.66 against 1.5 uW) and l (1.67 against 1.2) are the
   classes over their budgets.
7. The r switch 20 um with Cb 56 um, the l and in drivers with G alone on the run to the power
   device (rows 71-73): efficiency 59.93 % at ff_1v65_70c (loaded bench, `signoff sim` of the
   merged cells); then the ring re-sized by the model at the binding corner, C1/C2/C3 16/56/56 pF
   with 72 pF on VOUT_L (model notes): 60.15 % at ff_1v65_70c, VOUT_L ripple 35.7 mV there
   (loaded bench, 6.5 us run, `signoff sim` of commit 4e8c0dd's cells), but every whole-macro run
   at tt stopped on H2's gate (row 87), and with the drivers alone one loaded mismatch sample at
   tt stopped there too (row 88): both taken out; the h way 2 on H3 was tried and not landed
   (notes/attempts/h_drive_1.md).

## maxsel: M below max(A, B) in the dead zone (row maxsel_low)

The project row `maxsel_low` (M never more than 0.3 V below max(A, B), architecture section 3)
misses on the maxsel bench (A and B slow triangles crossing at every level, 50 fF on M, no user
hold; schematic). Three attempts, each at tt / ss_1v40_0c / ff_1v65_70c:

1. The first cut, a cross-coupled pair of 1/0.4 um hv PMOS: 480 / 581 / 342 mV. Inside
   |A - B| < |Vtp| both PMOS are off and only the sources' p+/n-well junctions carry M, at the
   load's C dV/dt (~25 nA).
2. The pair at 4/0.4 um, two fingers: 398 / 489 / 267 mV. Four times the junction area and the
   subthreshold current buy ~80 mV; the drop is still a junction's at 25 nA.
3. Kit dpantenna p+/n-well diodes from each input to M. 20x20 um meets the row (233 / 276 /
   179 mV); 10x10 um misses at ss (314 mV), 5x5 um at tt too (316 mV). The 20x20 um diodes hold
   0.2-0.3 pF (kit dparea, cj 0.83 fF/um2) between each input and M, that is across VIN-T3,
   VIN-T2 and T1-B2 in the precharge, which swing by up to 2 VIN each cycle: about 13 uW of
   ring-node loss at tt (1/2 C dV^2 f over the three selectors' swings), a third of the 40 uW
   no-load row. Not adopted.

Cause: with ports A, B and M alone and no supply, nothing but a junction or a subthreshold
channel can pass charge from max(A, B) to M while |A - B| < |Vtp|, so the drop is a junction's
forward voltage at the load's current; a junction big enough to keep it under 0.3 V at the slow
corner, 0 C, loads the ring nodes. The cell's users hold M where it matters (precharge: MPH ties
M to VIN in the hold). The row stands as out of reach with its best adopted figure (581 mV at
ss_1v40_0c, the first cut), attempts listed in signoff/pitsplit.toml.
