# Design review table

The findings of the plan's design review (DR1-DR10, "Design review of the first plan") and of its
second review (cases 1-5, also in `doc/design_review.rst`), each with the test or run that shows
it handled, or with what is still open. Figures name their run; all are from the schematic (no
block is drawn yet). "pitsplit.toml" rows run in CI through `signoff run`.

| id | finding | how the design handles it | shown by | status |
|---|---|---|---|---|
| DR1 | gate drive swung 0 -> 2.5-3 VIN | the off gate is parked on the switch's lower terminal (fourth attempt, adopted): g at GND, r at X = Bk, l and in on X, h on its well at min(X, Y), so each gate swings about VIN; the first cut's 0 -> Y + VIN swing is gone | `bsw` bench `qg_*_pc`, `pgd_*_uw` per class; `noload` row | open: the 13 switches' drive is ~32 uW at tt on the bsw bench (from ~41 with the first cut; ~22 before the schematic carried a drawn core's wire loads), no-load 65.1 uW at tt against 40 (noload bench, signoff sim of commit d326d5d, schematic; signoff/pending) |
| DR2 | dead time shorter than the switches' edges | non-overlap measured at the power switches' channel currents, logic edge -> kit inverter -> lvlshift -> bsw, over every pair of one opening and one closing switch at each phase edge; dead time 7.8-14.3 ns | `nonoverlap` and `nonoverlap_mismatch` rows (locked); project row `lvlshift_dead_time`; planted fault `short_dead_time`; `tests/test_measure.py` (min_gap, edge pairs) | handled: at least 3.88 ns over the corners, 4.99 ns over 20 mismatch samples |
| DR3 | precharge PMOS conducts while running | each T-side PMOS has n-well and off-gate on its own maxsel of max(VIN, Tn); PRE pulls the gate down through stacked HV NMOS | `precharge` bench `i_run_t3_na`, `i_run_t2_na` (T2, T3 forced to 2 VIN with PRE off); `loaded` rows | handled |
| DR4 | max selector's dead zone at turn-on onto equal terminals | the switch's Cb is referred to Y by the NMOS gated by the boosted gate, with no selector in the switch, so there is no dead zone to fall into | `bsw` bench `vgx_equal_h_v` (h class closing onto X = Y = 2 VIN at ss, 0 C: G - X >= VIN - 55 mV); project row `bsw_dr4` | handled (1.352 V against 1.345 V at ss: 7 mV of margin) |
| DR5 | bootstrap capacitor too small | Cb sized from the gate and driver charge: Cb VIN / charge given >= 25 (r, h), >= 15 (others) | `bsw` bench `cbq_*`, `droop_*_mv`, `vov_*_v` at ss 0 C 1.40 V; project rows `bsw_cbq_*`, `bsw_vov_*` | handled |
| DR6 | off gate at a fixed X conducts when X and Y swap | the off gate sits at GND, below both terminals; PRE clamps it there through the stack | `bsw` bench `ioff_swap_h_na`; `pdn` and `wake` rows | handled |
| DR7 | enable polarity across the kit inverter | RTL outputs active-low, `pre_n` low in reset and pd | project rows `ctrl_reset_safe`, `ctrl_pd_safe`, `ctrl_phases` (`logic_smoke` bench: the controller in d_cosim with its kit inverters, at every corner); `pdn` row; locked rows `logic_reset` (Icarus, RTL and synthesised netlist on the kit's cell models: no unknown output bit after reset or pd) and `logic_bench` (every output against a reference model at every clock edge and 1 ns after each reset or pd edge) | handled |
| DR8 | logic power understated | 3-flop one-hot ring on the free clock; synchroniser and wake counter behind the kit's sg13g2_lgcp_1 | `benches/logic_power.sp` p_ctrl_uw (2.86 uW at tt, netlist alone); `build/logic/pitsplit_ctrl_stat.txt` (11 flops, 3 clocked in RUN) | handled in structure; the ring flops' own toggling puts logic + inverters at 3.4 uW against a 3 uW line |
| DR9 | ring parasitics over their line | 5/10/10 separate cap_cmim instances, each with its Metal5 plate to substrate from the kit's figures | `cells/ring.spice`; `noload` row | handled in the netlist; the no-load row is open (DR1) |
| DR10 | VOUT_L drop ignored switch resistance | l and in switches <= 100 ohm at ss 0 C 1.40 V | `bsw` bench `ron_l_ohm`, `ron_in_ohm`; project rows `bsw_ron_*`; `vout_l` row at ss_1v40_0c | handled |
| case 1 | switch and driver NMOS beyond 3.3 V to their grounded bulk | not handled in the circuit: the r and h gates reach 3 VIN over a grounded bulk; no isolated p-wells | `stress` bench, rows `stress_vds`, `stress_vgs`, `stress_vgd`, `stress_bulk` (every terminal pair, bulk included, over a cold start at ff) | open: 4.82 V to bulk (signoff/pending) |
| case 2 | H switches at wake with X far above Y | Cb is referred to Y, not to max(X, Y): the gate is Y + VIN, and no selector well is tied to the low terminal | `stress_wake` bench and rows (the same check over a wake from power-down at ff) | fixed in the circuit: the wake's worst figures equal the steady switching's; the rows stand pending for case 1's bulk stress |
| case 3 | non-overlap left out L->H and IN->H edges | `pmeas.schedule.edge_pairs` takes every opening/closing pair at each edge | `tests/test_measure.py::test_edge_pairs_cover_output_edges`; `nonoverlap` rows | fixed |
| case 4 | no bench holds the output rows on the extracted core | the core is not drawn yet | - | not built yet (`layout_core`, `extracted_rows`) |
| case 5 | power-down current left out the logic's leakage | `pdn` adds the synthesised controller's own leakage (its netlist in transistors at the corner, on the cut rail behind the header) to the pins' current | `benches/whole.py pdn` | fixed |

## Review of the first cut (CR1-CR5) and of the plan change (PC1-PC5)

Each finding of "Review of the first cut" and "Review of the plan change after the first cut"
(the design review), with what shows it handled or what is still open. Figures are from the
schematic; the run that made each is named.

| id | finding | how the design handles it | shown by | status |
|---|---|---|---|---|
| CR1 | the non-overlap bench biased R1-R3 and INa at their conducting level | each switch sits at the lowest level that it sees at either of its edges (R1-R3 and INa at 0, H1 at VIN, H2 and H3 at VIN/2), over at least 6 RUN cycles after `ready` (the post-processor refuses fewer) | `nonoverlap`, `nonoverlap_mismatch` rows on the mended bench | handled: 3.668 ns at ff_1v65_70c (`signoff sim ... nonoverlap --corner ff_1v65_70c --samples 0`, this bench; the review's own rerun gave 3.67) |
| CR2 | DR1's planned fix alone cannot close no-load power | the bsw bench splits the drive by source and time window; no current through the pass PMOS at turn-off (the suspected shoot-through is ruled out at tt); the adopted driver parks each gate on its lower terminal, puts r and h in isolated wells (r 46 -> 26 um, h 24 -> 8 um) and kicks every latch by ~0.73 VIN (an estimate from the capacitances: 1.0 V at 1.40 V, 1.2 V at 1.65 V); the kicked nodes drive only the latch, a buffer carries the long wires (design failures, row 33); the macro converges with it once three faults found on a ring bench of ideal enables were mended (design failures, rows 27-29) | `noload` prints where the power goes (ring, level shifters, VLOGIC, logic); notes/failures.md rows 20-22, 33 and the efficiency attempts 3-5 | open: efficiency 59.0 / 59.7 / 56.0 % at tt / ss / ff (loaded bench, signoff sim of commit d326d5d, schematic with a drawn core's wire loads; 57.7 / 60.5 / 54.6 with the first cut), no-load 65.1 uW at tt (from 69.9), both pending |
| CR3 | power-down current was LV leakage on VLOGIC | PD level-shifted into the VIN domain (pdshift); an hv PMOS header (lheader) cuts the controller, the 14 kit inverters and the shifters' LV stages from VLOGIC; the shifters' hold inputs force every enable off and PRE on | `pdn_current` row (the controller's netlist behind the header in the same run) | handled: 3.37 nA at ff_1v65_70c (pdn bench, schematic), from 235 |
| CR4 | enables undefined without VLOGIC | the VIN-domain hold also holds while the cut rail is below its working level (vlcpor's detector watches the rail, with no bias current) | `supply_order` bench and its rows `supply_order_off`, `supply_order_iin`, `supply_order_start`, `supply_order_vout_h`, `supply_order_vout_l` at every corner | handled: no switch conducts while VLOGIC is absent; 1.7-69 nA from VIN in the last microsecond before VLOGIC rises |
| CR5 | the drawn core would fail its ratings or lose margins | isolated p-wells proven on one switch (hsw_iso: kit DRC clean, the project's extraction with the isolbox restored, bulk on the well); the core drawn to the buffered-latch switch (layout/core.py) and judged by signoff/core.toml in CI: kit DRC clean, the extraction matches, the kicked latch nodes 4.4-7.4 fF of wiring | `stress`, `stress_wake` rows; signoff/core.toml (drc, pex, faults, gate_drive_h on the extraction); doc/layout.md | partly: gate_drive_h 0.915 / 0.921 at tt / ff on the extraction (drive bench, commit f0547e8), but the macro with the drawn core does not run at ss_1v40_0c and its VOUT_H is 1.844 VIN at tt, so the macro's rows stay on the schematic (`layout_core`, `extracted_rows`); stress rows on the schematic: vds 3.248 V and vgd 3.281 V met, vgs and bulk 3.343 V (the h PRE clamp) pending |
| PC1 | "off gate at the lower terminal" fails where terminals swap | attempt 3 parks the h gate on its well at min(X, Y) and overrides it with PRE; its DR6 case held (0.007 nA) on the bsw bench | `bsw_dr6` row; notes/failures.md attempt 3 | handled on the bsw bench (bsw_dr6 met at every corner, 0.008 nA at tt); the adopted driver overrides the park with PRE |
| PC2 | one well for the switch and its drivers forward-biases | attempt 3 keeps every driver n+ at or above its well (a second isolated well for the h bottom-plate NMOS) | `well_fwd`, `well_fwd_wake` rows (every hv MOS and isolbox junction, `stress` and `stress_wake` benches) | open: no isolated well is in the product; 0.723 V over a cold start and 0.735 V over a wake at ff_1v65_70c (schematic), against 0.3 V: the refill PMOS's well lags VIN in the supply ramp and C1 kicks B1 below ground at the first phase (Design failures, row 26) |
| PC3 | the controller could restart from an unknown state | the detector watches the header's output (VLC), a VIN-domain power-on reset holds the controller's rst_n until the rail is up and ~0.3-0.5 us more, and the hold lets go ~0.4 ns after rst_n rises | `supply_order_start`; `wake` row (2.36-2.92 us with the reset delay); `function` | handled |
| PC4 | the locked core row was unmeasurable as first written | the `drive` measurement windows from 20 ns after each enable rises to its fall, source = the lower terminal (written with the core drawn from attempt 3, kept in history) | - | open with the drawn core (`layout_core`) |
| PC5 | a budget lever that saves nothing (the Metal5 plate's orientation) | dropped: the flying capacitors keep their plates; the ring is budgeted at ~20 uW and the switches at 10 | `noload` notes (ring 60.7 uW at tt with the first-cut switches' drive inside it) | handled in the plan; the switches' share is open (CR2) |

The review of the drawn core (DC1–DC5) and of the driver-domain change (PD1–PD5). Figures are
from the schematic, `signoff sim` runs of the merged drivers (commit 8f34d13's cells) unless a row
says otherwise; the CI run of that commit gives the rows' own figures.

| id | finding | how the design handles it | shown by | status |
|---|---|---|---|---|
| DC1 | every h driver domain swings 2 VIN each cycle | way 1 of architecture section 4a: the switched plate with its domain's capacitance cut (kick 3.5 um, the least that switches at ss_1v40_0c; Cb 36 um; short wires); r with one main kick on a latch-only node | `bsw` bench `pgd_*_uw` per class, rows `bsw_pgd_g/l/in/r/h`; `noload` notes item by item | open: h 2.66 uW a switch at tt against 1.5, l 1.67 against 1.2; g 0.43, in 2.19, r 4.29 met; no-load 55.97 uW at tt (67.94 before), efficiency 59.27 % at ff_1v65_70c (54.40); notes/attempts/noload_power_6.md |
| DC2 | the h gate-park NMOS conducts while its switch is off | MNoff gated by f, which follows e only while the domain is up and rests on CB = 0 once it is down; the well selector 2 um each | `bsw` bench off cases a (X 0.5 VIN, Y 2 VIN), b (X 1.5 VIN, Y 1.89 VIN), c (Y 0.3 V, X VIN); rows `bsw_off_h_{a,b,c}_i` (<= 10 nA) and `_v` (<= 0.1 V) at ss_1v40_0c and ff_1v65_70c | handled: case a 0.024-0.120 nA from 831-2274 nA, 3 uV above X; worst case b 0.65 nA, 8 mV at ss |
| DC3 | the r latch's kick margin on the drawn core is about 2 sigma | the kicked node c carries only the latch (6 fF of wiring in the schematic, 5.3 fF drawn), its kick 6x6 um gives >= 1.2 V at ss with cap bcs; d's small kick one inverter earlier | `bsw` bench `kick_r_v`, row `bsw_kick_r` (>= 1.2 V at ss_1v40_0c): 1.237 V | handled on the schematic; on the extracted core open (the core is redrawn next: layout_core, core:pex) |
| DC4 | the drive bench can read met on a macro that misses its rows | the bench refuses a run whose VOUT_H period means move by more than 2 mV over its window or sit below 1.85 VIN (`pmeas.drive.doubler_settled`) | `tests/test_drive.py`: a run cut short is refused, one settled below 1.85 VIN is refused, garbled input fails | handled in the bench; its row waits for the redrawn core (core:spec:gate_drive_h) |
| DC5 | entering power-down from RUN puts the precharge PMOS at the rating | each PRE pull-down stack's lower device 0.15/4 um, so each precharge gate follows its well until the ring's bottoms are grounded | `stress_pd` bench (PD in phases 1, 2, 3 at ff_1v65_70c, rated load and no load; rows `stress_pd_*`, `well_fwd_pd`); `pcentry` bench, row `precharge_entry` (ring frozen at each phase's levels) | handled: stress_pd_vgs and stress_pd_bulk 3.293 V, vds and vgd met (CI run of 8f34d13); precharge 1.74 V on entry (2.62 before), 2.10-2.47 V frozen (3.14); well_fwd_pd open, 1.281 V (the h latch's MPc) |
| DC5 (detector) | the cut-rail detector trips at 0.44-0.52 V | a string of ten short NMOS on VLC against 53 short PMOS held on from VIN, three of them shorted by GO for the hysteresis; 7 fF from each inner node of the NMOS string to GND and 5 fF on DETN | `vlcpor` bench, rows `vlcpor_trip_fall` (>= 0.9 V), `vlcpor_trip_rise` (<= 1.09 V), `vlcpor_step_excursion` (<= 0.3 V) at every corner, and `vlcpor_trip_rise_range` (< 1.14 V), `vlcpor_trip_fall_range`, `vlcpor_hold_range` at VIN 1.40/1.65 V, 0/70 C, VLOGIC 1.14 V; `function_hivin_cold`; `stress_wake` rows | handled: rising 0.950-1.121 V, falling 0.917-1.089 V over VIN, temperature and corners, excursion 0.161-0.243 V (signoff sim of the vlcpor bench, schematic) |
| DC (crossing) | a -5.52 ns overlap at ss MOS with cap wcs and res bcs; non-overlap 1.77 ns at ff_1v65_70c | the dead time lengthened by a MOS load on the shifter's delay node (9.06/11.02/15.72 ns at ff_1v65_70c/tt/ss_1v40_0c); the crossing run in the sign-off as the slow corner with the kit's wcs capacitance section (cap_cpara, cap_carea through `at`; the design has no resistor) | project rows `nonoverlap_capw` and `nonoverlap_capw_section` (the section the run read), `lvlshift_dead_time`; locked `nonoverlap` | handled: 6.12 ns at the crossing (`signoff sim` of the nonoverlap bench, commit bd34b06's cells), 2.49 ns at ff_1v65_70c (CI run of 8f34d13) |
| DC (well) | an h well over its isolation on a drained VOUT_H (ss, 1.40 V, 50-70 C) | not yet: its isolation on max(X, Y) ran the crossing but failed the nonoverlap bench | rows `wake_ss_hot`, `wake_ss_50c`, `vout_h_ss_hot`, `vout_l_ss_hot` | open (design failures, rows 91-96) |
| PD1 | a VOUT_H + VIN pump cannot start from an empty VOUT_H | no pump: way 1 keeps the switched plate, which starts from VOUT_H = 0 | `function` at ss_1v40_0c (cold start, both outputs): ok, 3.36-3.58 us | handled |
| PD2 | a park device gated at VOUT_H parks no gate where the terminals meet or swap | no park device is gated at VOUT_H alone: MNoff's gate f is held on CB once the domain is down; with Y below X, f = e = VIN ties G to Y, then the lower terminal | `bsw` off cases b and c, rows `bsw_off_h_b_*`, `bsw_off_h_c_*` | handled (case c 0.006-0.060 nA) |
| PD3 | a static h domain stands 2.5-3 VIN over the parked gate | no static domain (way 1) | `stress` rows | handled by the choice of way 1 |
| PD4 | the in class cannot refill to 2 VIN without losing overdrive | the in class kept as built (VIN on, GND off) | `bsw` `pgd_in_uw` 2.19 uW at tt (row `bsw_pgd_in`, <= 2.2), `ron_in_ohm` | handled; in the macro its VIN pins read 3.2 uW a switch (noload notes) |
| PD5 | the r line of 3.0 uW a switch is below what r keeps | r budgeted at 4.5 uW | `bsw` `pgd_r_uw` 4.29 uW at tt, row `bsw_pgd_r` | handled |
