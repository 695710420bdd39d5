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
