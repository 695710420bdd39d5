* bsw: bootstrapped HV NMOS power switch of pitsplit, five classes (g, l, in, r, h), one
* subcircuit a class (architecture.md sections 3 and 4).
*
* Ports: X Y EN PRE VIN GND
*   X, Y  the switch terminals; X is the lower one while the switch is off in steady state
*   EN    enable from the level shifter, 0/VIN, 1 = conduct
*   PRE   power-down clamp, 0/VIN, 1 = power gate clamped off
*   VIN   input supply (1.40-1.65 V), GND substrate
*
* Every class: a bootstrap capacitor Cb (cap_cmim, top plate CT, Metal5 bottom plate CB with the
* kit's cparasitic to substrate, 7.136 aF/um2 and 27.5 aF/um) is charged to VIN while the switch
* is off, and while it is on its bottom plate sits on the level at which the switch conducts, so
* the gate G = that level + VIN - droop. The gate swings about VIN: it is parked while off on the
* switch's lower terminal (design review DR1, PC1), so the charge that a turn-on puts on the gate
* goes back into the ring at turn-off, not to GND.
*
* Turn-on and turn-off inside the CT..CB domain use a latch of two inverters supplied from CT
* and CB (nodes c and S, or c and G) with weak keepers, flipped by a kick capacitor XCK from the
* local inverted enable ENB onto c: ENB's edge moves c by ~0.73 VIN (25 fF of kick against ~4 fF of
* gates and drains and 5 fF of wiring, an estimate: 1.0 V at 1.40 V, 1.2 V at 1.65 V; design review CR2), which
* outruns the keepers, and the latch's own feedback completes the edge. No device bridges CT (up
* to 3 VIN) and a ground-referenced node (architecture section 6).
*
* Classes:
*   g  X = GND, Y = Bk; conducts at 0. CB is GND (the level at which it conducts), so CT stays
*      at VIN and the gate driver is an inverter supplied from CT; the gate parks at X = GND.
*   r  X = Bk (GND throughout the off phase: the ground switch holds it), Y = Tj; conducts at
*      0.5-1.5 VIN. CB is X itself: Cb refills from VIN while Bk is grounded and lifts G with X
*      when the ring charges Bk, so gate - X = VIN - droop; G is driven from a latch (c, d) in
*      the X..CT domain, kicked from both enable polarities (X falls by up to VIN inside the on
*      window), so G parks at X; e is buffered from d through two small inverters, so c and d
*      carry only the latch and one minimum gate. Power NMOS and the
*      X-domain NMOS in an isolated p-well on X (kit isolbox), its isolation NWell on CT
*      (X + VIN while Cb holds, never below X).
*   l  X = VOUT_L (static 0.5 VIN), Y = T1/T2. CB switched GND <-> X (MNcb, MNbm); G parks at X
*      through a PMOS gated by the latch node S (S = CB while off); substrate bulk (every node
*      <= 1.5 VIN except the switch's drain).
*   in X = B3 / VIN, Y = VIN / T3; conducts at VIN. CB switched GND <-> VIN by a local inverter
*      from the slow copy ENBD (the level is VIN itself; CB falls only once G is parked); G parks at X through a PMOS (gate S) and an NMOS (gate ENB):
*      INa's X falls to 0 in its off phase, INb's X is VIN. Substrate bulk (nodes <= 2 VIN).
*   h  X = T1/T2/T3, Y = VOUT_H; conducts at 2 VIN; the terminals swap after a power-down
*      (VOUT_H drained below T). Power NMOS in an isolated p-well W = min(X, Y) (cross-coupled
*      NMOS, tied to X and Y by the gate while on), isolation NWell on Y; G parks at W. The NMOS on
*      CB (bottom-plate switch, latch) sit in a second isolated p-well on CB, since CB reaches
*      2 VIN and G, CT, c 3 VIN.
* Sizes: each power NMOS at what its R_on row needs at ss, 0 C, 1.40 V (g, l, in on the
* substrate with body effect; r and h without, in their wells); Cb at >= 15x (25x r, h) the
* charge it gives up a cycle over VIN (design review DR5); driver devices near the kit minimum.
* Wire loads: the kit's cparasitic on each internal net (estimates before layout); CT's counts
* the n-wells of the PMOS that sit on it. The kicked latch nodes (c; c and d of r) drive only the
* latch and must stay short in the drawing: 5 fF each here (r: 6 fF on c, 8 fF on d, as a drawn
* core gave 5.3 fF on the latch-only node and 7.4 fF on the one with a gate beside the latch), and
* each kick is sized to its node's load (at 10 fF the l and h classes stop switching at ss, 1.40 V). The nodes that carry
* the long wires to the power device (S, and e = the buffered c) get 5 fF to GND and 15 fF to CT,
* as a drawn core gave (~30 fF each, most of it to the wells of the domain).

* ============================== g ==============================
.subckt bsw_g X Y EN PRE VIN GND
* power switch: R_on <= 200 ohm at level 0 (ss, 0 C, 1.40 V)
XMS Y G X GND sg13_hv_nmos w=22u l=0.45u ng=8
* Cb: reservoir from CT to GND (the level at which a g switch conducts), refilled from VIN while
* the switch is off; 15x the ~75 fC that the gate and driver take
XCB CT GND cap_cmim w=21u l=21u
* refill PMOS, on while EN = 0
XMPct CT EN VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
* gate inverter supplied from CT: 1 um each moves the 22 um gate in < 1 ns
XMPpass G ENB CT CT sg13_hv_pmos w=1u l=0.4u ng=1
XMNoff G ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* PRE clamp: G <= VIN, one device
XMNpre G PRE GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* local inverter EN -> ENB, minimum
XMPi ENB EN VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMNi ENB EN GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XWG G GND cparasitic c=3f
XWCT CT GND cparasitic c=2f
XWENB ENB GND cparasitic c=1f
.ends bsw_g

* ============================== r ==============================
.subckt bsw_r X Y EN PRE VIN GND
* power switch in its own p-well on X: no body effect, R_on <= 200 ohm at 1.5 VIN
XMS Y G X X sg13_hv_nmos w=26u l=0.45u ng=10
XISO X CT GND isolbox w=14u l=6u
* Cb from CT to X (CB = X): 25x the charge it gives up at ss, 1.40 V and at ff with cap bcs
* (cbq_r 25.04 there at 59 um, scripts/crossings.toml), with the wire loads below
XCB CT X cap_cmim w=60u l=60u
XCBP X GND cparasitic c={7.136e-18*3600 + 27.5e-18*240}
* refill from VIN while G = X = 0 (n-well on CT >= VIN)
XMPct CT G VIN CT sg13_hv_pmos w=0.5u l=0.4u ng=1
* G from e (= not d, three inverters): MPpass (CT -> G) and MNoff (G -> X), both gated by e
* (e low = conduct); e carries the long wires to the power device
XMPpass G e CT CT sg13_hv_pmos w=1u l=0.4u ng=1
XMNoff G e X X sg13_hv_nmos w=3u l=0.45u ng=1
* f = not d: minimum, the one gate beside the latch on a kicked node, on d (c carries the main
* kick and only the latch); f and f2 are not kicked
XMPf f d CT CT sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNf f d X X sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPf2 f2 f CT CT sg13_hv_pmos w=0.5u l=0.4u ng=1
XMNf2 f2 f X X sg13_hv_nmos w=0.3u l=0.45u ng=1
* e = not f2: 1 um PMOS turns MNoff (3 um) on at turn-off within ~2 ns
XMPe e f2 CT CT sg13_hv_pmos w=1u l=0.4u ng=1
XMNe e f2 X X sg13_hv_nmos w=0.5u l=0.45u ng=1
* latch (c, d) in the X..CT domain. c is low while on and carries the main kick (ENB); d gets a
* small kick (ENA) one inverter earlier, which lowers the gate of the device that fights c's.
* X moves by up to VIN inside the on window (R2: 1.5 -> 0.5 VIN): MNc holds c on X against c's
* kick capacitor through that fall.
* MPc, MNc (gates on d) 0.6 um long: d's early kick weakens them before c's kick comes, and they
* hold c through the move (at 1.5 um an r switch lost its gate through a 5 ns move at
* ff_1v65_70c; at 1 um kick_r_v read 1.212 V against 1.237 V at ss_1v40_0c, bsw bench)
XMPc c d CT CT sg13_hv_pmos w=0.3u l=0.6u ng=1
XMNc c d X X sg13_hv_nmos w=0.3u l=0.6u ng=1
* MPd, MNd (gates on c) minimum: c's load
XMPd d c CT CT sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNd d c X X sg13_hv_nmos w=0.3u l=0.45u ng=1
* c's kick for >= 1.2 V at ss_1v40_0c, cap bcs, with 6 fF of wiring (design review DC3): 6x6 um
* (~55 fF), kick_r_v 1.24 V there (c's own load 7 fF at cap bcs, the rest is the fight of MNc);
* d's 2x2 um (~6 fF) moves d by ~0.4 V before c's kick comes
XCK c ENB cap_cmim w=6u l=6u
XCKP ENB GND cparasitic c={7.136e-18*36 + 27.5e-18*24}
XCK2 d ENA cap_cmim w=2u l=2u
XCKP2 ENA GND cparasitic c={7.136e-18*4 + 27.5e-18*8}
* PRE clamp: G -> X through two stacked NMOS in the well (upper gate VIN: G - VIN <= 1.5 VIN)
XMNpa G VIN pa X sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNpb pa PRE X X sg13_hv_nmos w=0.3u l=0.45u ng=1
* local inverters: EN -> en1 (the enable line sees one small gate) -> ENA (d's kick, and the
* input of the ENB stage) -> ENB (c's kick, 2.4/0.8 um for a fast edge: the latch fights the
* kick for less time)
XMPi0 en1 EN VIN VIN sg13_hv_pmos w=0.6u l=0.4u ng=1
XMNi0 en1 EN GND GND sg13_hv_nmos w=0.4u l=0.45u ng=1
XMPa ENA en1 VIN VIN sg13_hv_pmos w=1.2u l=0.4u ng=1
XMNa ENA en1 GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMPi ENB ENA VIN VIN sg13_hv_pmos w=2.4u l=0.4u ng=1
XMNi ENB ENA GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XWG G GND cparasitic c=3f
XWCT CT GND cparasitic c=3f
XWC c GND cparasitic c=6f
XWD d GND cparasitic c=8f
XWF f GND cparasitic c=1f
XWF2 f2 GND cparasitic c=1f
XWE e GND cparasitic c=5f
XWEC e CT cparasitic c=15f
XWPA pa GND cparasitic c=0.2f
XWEN1 en1 GND cparasitic c=0.5f
XWENB ENB GND cparasitic c=1f
XWENA ENA GND cparasitic c=1f
.ends bsw_r

* ========== l and in: switched bottom plate, latch (c, S), gate parked on X ==========
* Shared by l and in. CB: 0 while off, the conducting level REF while on. Latch in CT..CB:
* c = CT, S = CB while off; c = CB, S = CT while on. S gates the refill (MPct) and the park
* PMOS; c gates the pass PMOS. The kick on c flips the latch.
.subckt bsw_sw X Y EN PRE VIN GND CT CB G ENB S wms=50u ngms=20 cbw=30u cbl=30u wpass=1u
+ wck=3.5u wpk=2u ws=5f wsc=15f
XMS Y G X GND sg13_hv_nmos w={wms} l=0.45u ng={ngms}
XCB CT CB cap_cmim w={cbw} l={cbl}
XCBP CB GND cparasitic c={7.136e-18*cbw*cbl*1e12 + 27.5e-18*2*(cbw+cbl)*1e6}
* refill while S = CB = 0
XMPct CT S VIN CT sg13_hv_pmos w=0.5u l=0.4u ng=1
* pass PMOS CT -> G, gated by e = not S (= c): the kicked node c drives only the latch, so it
* stays short in the drawing; e carries the wire to the power device
XMPpass G e CT CT sg13_hv_pmos w={wpass} l=0.4u ng=1
* turn-off runs c -> S -> e: MNs 1 um and MPe 1 um take S down and e up within ~2 ns at ss (at
* 0.3 and 0.5 um the l switch's turn-off took 8.4 ns at ss and its gap to the next switch's
* turn-on fell to 1.6 ns at tt)
XMPe e S CT CT sg13_hv_pmos w=1u l=0.4u ng=1
XMNe e S CB GND sg13_hv_nmos w=0.5u l=0.45u ng=1
* latch: S = inverter(c), c = inverter(S) with weak keepers
XMPs S c CT CT sg13_hv_pmos w=1u l=0.4u ng=1
XMNs S c CB GND sg13_hv_nmos w=1u l=0.45u ng=1
XMPc c S CT CT sg13_hv_pmos w=0.3u l=4u ng=1
XMNc c S CB GND sg13_hv_nmos w=0.3u l=4u ng=1
* turn-on aid: EN pulls c to CB while CB is still 0
XMNc0 c EN CB GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* kick ENB -> c
XCK c ENB cap_cmim w={wck} l={wck}
XCKP ENB GND cparasitic c={7.136e-18*wck*wck*1e12 + 27.5e-18*4*wck*1e6}
* park G on X: PMOS gated by S (0 while off), NMOS gated by ENB (reaches X near 0)
XMPk G S X CT sg13_hv_pmos w={wpk} l=0.4u ng=1
XMNk G ENB X GND sg13_hv_nmos w=1u l=0.45u ng=1
* PRE clamp G -> X, stacked (G up to 2 VIN)
XMNpa G VIN pa GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNpb pa PRE X GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XWG G GND cparasitic c=3f
XWCT CT GND cparasitic c=3f
XWCB CB GND cparasitic c=1f
XWC c GND cparasitic c=5f
XWS S GND cparasitic c={ws}
XWSC S CT cparasitic c={wsc}
XWE e GND cparasitic c=5f
XWEC e CT cparasitic c=15f
XWPA pa GND cparasitic c=0.2f
.ends bsw_sw

* local inverter EN -> ENB and the slow-rising copy ENBD (CB is grounded once G is parked)
.subckt bsw_inv EN VIN GND ENB ENBD
XMPi ENB EN VIN VIN sg13_hv_pmos w=0.6u l=0.4u ng=1
XMNi ENB EN GND GND sg13_hv_nmos w=0.4u l=0.45u ng=1
XMPj ENBD EN VIN VIN sg13_hv_pmos w=0.3u l=1.5u ng=1
XMNj ENBD EN GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XWENB ENB GND cparasitic c=1f
XWENBD ENBD GND cparasitic c=0.5f
.ends bsw_inv

* ============================== l ==============================
.subckt bsw_l X Y EN PRE VIN GND
* 50 um: R_on <= 100 ohm at 0.5 VIN with body effect (design review DR10); S with the drawn
* core's 33.7 fF (design failures row 42), split as the other wire loads, 1:3 to GND and CT: the
* latch holds its off state at ss_1v40_0c with it (hold_l_v, bsw bench). Cb 34 um for 15x with
* that S (cbq_l 15.6 at ss_1v40_0c; 14.8 at 33 um)
Xsw X Y EN PRE VIN GND ct cb g enb s bsw_sw wms=50u ngms=20 cbw=34u cbl=34u ws=8.4f wsc=25.3f
Xinv EN VIN GND enb enbd bsw_inv
* bottom plate: GND while off (ENBD), X while on: gate S (= CT while on, CB while off; G
* parked on X would leave it half on)
XMNcb cb enbd GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNbm cb s X GND sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends bsw_l

* ============================== in ==============================
.subckt bsw_in X Y EN PRE VIN GND
* 66 um: R_on <= 100 ohm at VIN with body effect (design review DR10)
Xsw X Y EN PRE VIN GND ct cb g enb s bsw_sw wms=66u ngms=24 cbw=38u cbl=38u
Xinv EN VIN GND enb enbd bsw_inv
* bottom plate: an inverter from ENBD, so CB = VIN (the level) while on, 0 while off; from ENB
* it fell before G was parked, G sat above CT and the pass PMOS's drain junction conducted
XMPcb cb enbd VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMNcb cb enbd GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends bsw_in

* ============================== h ==============================
.subckt bsw_h X Y EN PRE VIN GND
* power switch in its own p-well W = min(X, Y): no body effect, R_on <= 600 ohm at 2 VIN
XMS Y g X w sg13_hv_nmos w=8u l=0.45u ng=4
XISO w Y GND isolbox w=10u l=8u
* well selector: W to the lower terminal (cross-coupled), and to both X and Y while G is high
* (tied to X alone it fought MW2 when the terminals were swapped at start-up, and the simulation
* stopped on the well node at ss). 2 um each: with Y only 0.39 VIN above X (0.55 V at ss, under
* MW1's threshold) at 0.3 um it left W and the parked gate 0.18 V above X (bsw bench, off case
* b, ss_1v40_0c); MW1 alone at 2 um stopped the stress bench's cold start on W (ff_1v65_70c)
XMW1 w Y X w sg13_hv_nmos w=2u l=0.45u ng=1
XMW2 w X Y w sg13_hv_nmos w=2u l=0.45u ng=1
XMWt w g X w sg13_hv_nmos w=0.5u l=0.45u ng=1
XMWt2 w g Y w sg13_hv_nmos w=0.5u l=0.45u ng=1
* W held to X: the gate's turn-on edge lifts W less over X = Y (0.19 -> 0.10 V, bsw bench's
* closing case, ff_1v65_70c; 6 um left h1's PRE clamp MNpb at 3.301 V, stress bench; at 10 um
* the stress bench's cold start stalled at 127 ns); no charge while W follows X
XCWX w X cap_cmim w=8u l=8u
XCWXP X GND cparasitic c={7.136e-18*64 + 27.5e-18*32}
* Cb: 25x the charge it gives up at ss, 1.40 V, with the wire loads below
XCB ct cb cap_cmim w=36u l=36u
XCBP cb GND cparasitic c={7.136e-18*1296 + 27.5e-18*144}
* refill while S = CB = 0
XMPct ct s VIN ct sg13_hv_pmos w=0.5u l=0.4u ng=1
* pass CT -> G; the second PMOS (gate W) blocks G -> CT while off, when G = W > CT = VIN
XMPpass k e ct ct sg13_hv_pmos w=1u l=0.4u ng=1
XMPpass2 g w k g sg13_hv_pmos w=1u l=0.4u ng=1
* latch (c, S) in CT..CB; its NMOS in the CB well
XMPs s c ct ct sg13_hv_pmos w=1u l=0.4u ng=1
XMNs s c cb cb sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPc c s ct ct sg13_hv_pmos w=0.3u l=4u ng=1
XMNc c s cb cb sg13_hv_nmos w=0.3u l=4u ng=1
* kick: c drives only the latch, drawn under its kick (1 fF of wire); 3.5 um moves it ~0.7 VIN.
* The domain swings 2 VIN twice a cycle and the kick with it: 3.5 um, not 4 (at 3 um the switch
* stayed on at ss_1v40_0c)
XCK c enb cap_cmim w=3.5u l=3.5u
XCKP enb GND cparasitic c={7.136e-18*12.25 + 27.5e-18*14}
* e = not S (= c): drives the pass PMOS and f; its NMOS in the CB well
XMPe e s ct ct sg13_hv_pmos w=1u l=0.4u ng=1
XMNe e s cb cb sg13_hv_nmos w=0.5u l=0.45u ng=1
* turn-off pull-down G -> Y, gated by f = e while the domain is up (design review DC2): MPf
* passes e only while CT > Y + |Vtp| (CB on Y); once CB falls, MNfy (gate Y) holds f on CB =
* 0, below any parked level, and MNf holds it on CB while on. With Y below CT (VOUT_H drained)
* f = e = VIN ties G to Y, the lower terminal then
XMNoff g f Y w sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPf f Y e ct sg13_hv_pmos w=0.5u l=0.4u ng=1
XMNf f s cb cb sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNfy f Y cb cb sg13_hv_nmos w=0.3u l=0.45u ng=1
* park on W: PMOS gated by S (0 while off)
XMPk g s w g sg13_hv_pmos w=0.3u l=0.4u ng=1
* PRE clamp G -> W, stacked, in the well
XMNpa g VIN pa w sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNpb pa PRE w w sg13_hv_nmos w=0.3u l=0.45u ng=1
* bottom plate: to Y through two stacked NMOS gated by S (CB well), to GND through two
* stacked NMOS on the substrate (upper gate VIN)
XMNbm1 Y s m cb sg13_hv_nmos w=1u l=0.45u ng=1
XMNbm2 m s cb cb sg13_hv_nmos w=1u l=0.45u ng=1
XISOB cb ct GND isolbox w=6u l=5u
XMNcb1 cb VIN n1 GND sg13_hv_nmos w=0.6u l=0.45u ng=1
XMNcb2 n1 enbd GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1
* local inverters EN -> ENB (the kick) and ENBD (CB to GND): ENBD rises slowly (G parked first)
* and falls after ENB, so that CB is held through the turn-on kick: released first, the light
* domain followed the kick 0.10 V under GND (stress bench, Y - CB on MNfy 3.305 V, ff_1v65_70c)
XMPi enb EN VIN VIN sg13_hv_pmos w=0.6u l=0.4u ng=1
XMNi enb EN GND GND sg13_hv_nmos w=0.4u l=0.45u ng=1
XMPj enbd EN VIN VIN sg13_hv_pmos w=0.3u l=1.5u ng=1
XMNj enbd EN GND GND sg13_hv_nmos w=0.3u l=5u ng=1
* wires: the driver beside the power device, the latch under its kick
XWG g GND cparasitic c=2f
XWCT ct GND cparasitic c=1f
XWCB cb GND cparasitic c=1f
XWC c GND cparasitic c=1f
XWS s GND cparasitic c=2f
XWSC s ct cparasitic c=3f
XWE e GND cparasitic c=1f
XWEC e ct cparasitic c=3f
XWF f GND cparasitic c=0.5f
XWENB enb GND cparasitic c=1f
XWENBD enbd GND cparasitic c=0.5f
XWK k GND cparasitic c=0.2f
XWM m GND cparasitic c=0.2f
XWN1 n1 GND cparasitic c=0.2f
XWPA pa GND cparasitic c=0.2f
XWW w GND cparasitic c=0.5f
.ends bsw_h
