# pitsplit — datasheet

Dual-output switched-capacitor converter macro, IHP SG13G2, for a wearable patch on one
silver-oxide cell.

## 1. Features

- VOUT_H = 2·VIN at 20 µA for the sensor domain, VOUT_L = VIN/2 at 50 µA for timekeeping.
- VIN 1.40–1.65 V (typical 1.55 V), 0–70 °C, no trim.
- One three-capacitor ring (C1/C2/C3 = 16/64/64 pF of cap_cmim, sized by the model) switched at
  4 MHz from a 12 MHz clock in three phases, with 56 pF of on-chip decoupling on VOUT_L.
- Every NMOS power switch driven from its own bootstrap capacitor; the r and h switches in
  isolated p-wells; the off gate parked on the switch's lower terminal.
- Power-down held in the VIN domain, with the logic supply cut behind a header; wake in about
  3 µs (section 6); VIN may come before VLOGIC.

## 2. Pins

The macro's pins, their levels and their use; the controller `pitsplit_ctrl` (synthesised
sg13g2 logic on VLC) takes CLK, RST_N and PD and drives CTL[14].

| pin | level | use |
|---|---|---|
| VIN | 1.40–1.65 V | the cell: power switches, drivers, level shifters, the power-down hold |
| VLOGIC | 1.14–1.26 V | logic supply; reaches the controller only through the macro's header (VLC) |
| GND | 0 | substrate and return |
| VOUT_H | 2·VIN | sensor domain, 20 µA rated, 100 pF off chip |
| VOUT_L | VIN/2 | timekeeping domain, 50 µA rated, 100 pF off chip |
| PD | 0 / VLOGIC | 1 = power-down: every switch off, the precharge holds the ring, the logic rail cut |
| CTL[14] | 0 / VLC | the controller's active-low enables (G1–G3, R1–R3, INA, INB, LA, LB, H1–H3, PRE), each into a kit inverter in the macro |
| VLC | 0 / VLOGIC | the cut logic rail: the controller's supply, off in power-down |
| RST_N | 0 / VLC | the controller's reset from the macro's power-on reset on VLC |

## 3. Operating conditions

The conditions the macro is specified over. The three corners below do not span them: the figures
of section 4 come from those corners, except the rows that the project's own runs take beyond
them. These cover the cut-rail detector at VIN 1.40 and 1.65 V, 0 and 70 °C with VLOGIC at
1.14 V, with typical, slow and fast transistors (rows `vlcpor_trip_rise_range`,
`vlcpor_trip_fall_range`, `vlcpor_hold_range`), and the cold start at VIN 1.65 V, 0 °C and
VLOGIC 1.14 V with typical and slow transistors (`function_hivin_cold`, `startup_hivin_cold`).
With slow transistors at VIN 1.40 V, at 50 and 70 °C, the whole circuit's run fails: the wake
bench stops there with 'timestep too small' in the supply ramp, at 0.17 µs, on H3's gate, with
its isolated p-well 0.31 V above its isolation on VOUT_H (signoff sim of the wake bench and a
run of its deck, schematic), so those crossings have no figure (rows `wake_ss_hot`,
`wake_ss_50c`, `vout_h_ss_hot`, `vout_l_ss_hot`).

| item | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.40 | 1.55 | 1.65 | V |
| VIN source resistance (the cell) | | 20 | | Ω |
| VLOGIC | 1.14 | 1.20 | 1.26 | V |
| CLK (the controller's) | | 12 | | MHz |
| temperature | 0 | 27 | 70 | °C |
| load on VOUT_H | 0 | | 20 | µA, with 100 pF |
| load on VOUT_L | 0 | | 50 | µA, with 100 pF |

Corners: `tt` (typical, 1.55 V, 27 °C, VLOGIC 1.20 V); `ss_1v40_0c` (slow, 1.40 V, 0 °C, resistors
wcs, capacitors bcs, VLOGIC 1.14 V: the headroom corner); `ff_1v65_70c` (fast, 1.65 V, 70 °C,
resistors bcs, capacitors wcs, VLOGIC 1.26 V: the power corner). Rated loads are resistors that
draw the rated current at each output's limit (1.85·VIN / 20 µA and 0.44·VIN / 50 µA) beside
100 pF.

## 4. Electrical characteristics

Every figure in this section comes from one run: `.ci/run` on a clean clone of commit 18307f0
(`signoff run signoff/pitsplit.toml` and `signoff run signoff/core.toml`), ngspice 45 with the kit's
models at the three locked corners. *worst* is the worst over the corners (and mismatch samples)
that the row names, *where* its corner, *range* the spread over them. *source* says what the
figure was taken on: *schematic* (every block as transistors, the core as its schematic with
estimated wire loads), *the bench's own netlists* (a block bench on its cell's schematic, or the
controller's RTL and synthesised netlist), *model against the schematic* (the Python model beside a
transistor run of the whole macro at the same corner), *extracted layout*. The table is drawn by
`scripts/datasheet_table.py` from the run's `build/signoff/pitsplit/spec/values.csv` and
`signoff/pending`; a row marked missed or out of reach stands in section 9 with its reason.

| row | what | limit | worst | where | range | source | status |
|---|---|---|---|---|---|---|---|
| vout_h | VOUT_H / VIN at 20 uA, VOUT_L at 50 uA, 100 pF each | >= 1.85 x VIN | 1.886 | ss_1v40_0c | 1.886-1.917 | schematic | met |
| vout_l | VOUT_L / VIN at 50 uA, VOUT_H at 20 uA, 100 pF each | >= 0.44 x VIN | 0.4531 | ss_1v40_0c | 0.4531-0.4688 | schematic | met |
| efficiency | efficiency with both outputs at rated load, VIN and logic supplies counted | >= 60 % | 59.22 | ff_1v65_70c | 59.22-64.41 | schematic | missed |
| noload_power | input power with both outputs unloaded, VIN and logic supplies | <= 40 uW | 56 | tt | - | schematic | missed |
| wake | from leaving power-down until both outputs stay within 95% of settled, 100 pF and rated load each | <= 10 us | 3.715 | ss_1v40_0c | 2.991-3.715 | schematic | met |
| pdn_current | power-down current from VIN and logic supplies together, clock stopped | <= 150 nA | 8.694 | ff_1v65_70c | - | schematic | met |
| model_vout_h | model VOUT_H at 20 uA against a transistor run at the same corner, absolute error | <= 2 % | 0.5511 | ss_1v40_0c | 0.3179-0.5511 | model against the schematic | met |
| ripple_l | VOUT_L ripple peak-to-peak at 50 uA with 100 pF | <= 40 mV | 41.34 | ss_1v40_0c | 39.49-41.34 | schematic | stretch, missed |
| efficiency_typ | efficiency at typical, both outputs at rated load | >= 75 % | 62.05 | tt | - | schematic | stretch, missed |
| function_tt | whole circuit with the logic acting: cold start, both outputs above their limits, phases in order without overlap | >= 1 | 1 | tt | - | schematic | met |
| function | the same at every corner | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| startup | cold start with all capacitors empty until both outputs stay within 95% of settled | <= 20 us | 3.738 | ss_1v40_0c | 2.995-3.738 | schematic | met |
| nonoverlap | least gap between one power switch ceasing to conduct and the next starting, over every edge type | >= 1 ns | 2.489 | ff_1v65_70c | 2.489-5.698 | schematic | met |
| nonoverlap_mismatch | the same over 20 fixed-seed mismatch samples at typical | >= 1 ns | 3.252 | tt sample 6 | 3.252-3.903 | schematic | met |
| vout_h_mismatch |  | >= 1.85 x VIN | 1.907 | tt sample 1 | 1.907-1.908 | schematic | met |
| vout_l_mismatch |  | >= 0.44 x VIN | 0.4639 | tt sample 1 | 0.4639-0.4641 | schematic | met |
| efficiency_mismatch |  | >= 60 % | 61.94 | tt sample 1 | 61.94-62.07 | schematic | met |
| logic_bench | self-checking bench of pitsplit_ctrl around its reference model | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_reset | outputs that are unknown after reset, in Icarus | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_route | routing violations of the stock OpenROAD flow on sg13g2_stdcell | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_setup | worst setup slack at the kit's slow and fast Liberty, 5% derate | >= 0 ns | 7.996 | tt | - | the bench's own netlists | met |
| logic_hold | worst hold slack at the kit's slow and fast Liberty, 5% derate | >= 0 ns | 0.1274 | tt | - | the bench's own netlists | met |
| nonoverlap_capw | least gap between one switch ceasing to conduct and the next starting, slow MOS at 1.40 V and 0 C with the kit's wcs capacitance (wires and MIM) | >= 1 ns | 6.122 | ss_1v40_0c cap_carea=1.65e-15 cap_cpara=1.1 | - | schematic | met |
| nonoverlap_capw_section | the same run's wire-capacitance factor as the deck read it: the crossing's section took effect | >= 1.099 <= 1.101 | 1.1 | ss_1v40_0c cap_carea=1.65e-15 cap_cpara=1.1 | - | schematic | met |
| supply_order_off | VIN up, VLOGIC absent: every switch enable stays off (< 0.2 VIN) and PRE on (> 0.8 VIN) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| supply_order_iin | VIN current in the last microsecond before VLOGIC rises (within the power-down limit) | <= 150 nA | 9.79 | ff_1v65_70c | 0.3661-9.79 | schematic | met |
| supply_order_start | start-up of the cut-rail detector and power-on reset: VLOGIC up to the hold's release | <= 2 us | 0.7626 | ss_1v40_0c | 0.4975-0.7626 | schematic | met |
| supply_order_vout_h | after the late VLOGIC, VOUT_H / VIN at 20 uA with VOUT_L at 50 uA | >= 1.85 | 1.885 | ss_1v40_0c | 1.885-1.917 | schematic | met |
| supply_order_vout_l | after the late VLOGIC, VOUT_L / VIN at 50 uA with VOUT_H at 20 uA | >= 0.44 | 0.453 | ss_1v40_0c | 0.453-0.4688 | schematic | met |
| stress_vds | worst \|Vds\| of any hv device over a cold start (the kit's stated maximum between two terminals) | <= 3.3 V | 3.244 | ff_1v65_70c | - | schematic | met |
| stress_vgs | worst \|Vgs\| of any hv device over a cold start | <= 3.3 V | 3.269 | ff_1v65_70c | - | schematic | met |
| stress_vgd | worst \|Vgd\| of any hv device over a cold start | <= 3.3 V | 3.28 | ff_1v65_70c | - | schematic | met |
| stress_bulk | worst \|Vdb\|, \|Vsb\| or \|Vgb\| of any hv device over a cold start (second review, case 1) | <= 3.3 V | 3.269 | ff_1v65_70c | - | schematic | met |
| well_fwd | worst forward bias of any well junction over a cold start: hv NMOS bulk to source and drain, hv PMOS source and drain to n-well, isolbox p-well and substrate to isolation (architecture section 4; second review, PC2) | <= 0.3 V | 1.49 | ff_1v65_70c | - | schematic | missed |
| stress_wake_vds | the same over a wake from a long power-down: \|Vds\| (second review, case 2) | <= 3.3 V | 3.244 | ff_1v65_70c | - | schematic | met |
| stress_wake_vgs | the same over a wake from a long power-down: \|Vgs\| (second review, case 2) | <= 3.3 V | 3.269 | ff_1v65_70c | - | schematic | met |
| stress_wake_vgd | the same over a wake from a long power-down: \|Vgd\| (second review, case 2) | <= 3.3 V | 3.28 | ff_1v65_70c | - | schematic | met |
| stress_wake_bulk | the same over a wake from a long power-down: \|Vdb\|, \|Vsb\|, \|Vgb\| (second review, case 2) | <= 3.3 V | 3.269 | ff_1v65_70c | - | schematic | met |
| well_fwd_wake | the same over the hold in power-down and the wake from it: worst forward bias of any well junction (architecture section 4; second review, PC2) | <= 0.3 V | 1.478 | ff_1v65_70c | - | schematic | missed |
| stress_pd_vds | PD asserted mid-phase in each of the three phases, at rated load and at no load: worst \|Vds\| of any hv device over the entry and the hold (design review DC5) | <= 3.3 V | 3.271 | ff_1v65_70c | - | schematic | met |
| stress_pd_vgs | the same entries: worst \|Vgs\| (design review DC5) | <= 3.3 V | 3.293 | ff_1v65_70c | - | schematic | met |
| stress_pd_vgd | the same entries: worst \|Vgd\| (design review DC5) | <= 3.3 V | 3.271 | ff_1v65_70c | - | schematic | met |
| stress_pd_bulk | the same entries: worst \|Vdb\|, \|Vsb\| or \|Vgb\| (design review DC5) | <= 3.3 V | 3.293 | ff_1v65_70c | - | schematic | met |
| well_fwd_pd | the same entries: worst forward bias of any well junction (architecture section 4; second review, PC2) | <= 0.3 V | 1.28 | ff_1v65_70c | - | schematic | missed |
| bsw_ron_g | g switch on-resistance at level 0, with its Cb droop | <= 200 ohm | 171 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_l | l switch on-resistance at 0.5 VIN (design review DR10) | <= 100 ohm | 93.31 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_in | in switch on-resistance at 1.0 VIN (design review DR10) | <= 100 ohm | 94.82 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_r | r switch on-resistance at 1.5 VIN | <= 200 ohm | 139.7 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_h | h switch on-resistance at 2.0 VIN | <= 600 ohm | 447.8 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_h | h switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.15 V | 0.6414 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_r | r switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.25 V | 0.6253 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_in | in switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.25 V | 0.3512 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_cbq_h | h class: Cb VIN over the charge Cb gives up a cycle (design review DR5) | >= 25 | 28.01 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_cbq_r | r class: Cb VIN over the charge Cb gives up a cycle (design review DR5) | >= 25 | 28.36 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_dr4 | h switch closing onto X = Y = 2 VIN: gate - X at least VIN - 55 mV (design review DR4) | >= 1.345 V | 1.348 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_r_move | r switch whose terminals fall from 1.5 to 0.5 VIN inside its on window (R2 at the phase edge): gate - X over VIN after the fall | >= 0.9 | 0.9591 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_kick_r | r latch: the step that the main kick (ENB onto c) gives the node that decides the latch, at the turn-off edge (design review DC3) | >= 1.2 V | 1.237 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_hold_l | l latch holds its off state with the drawn S: least V(c) - V(CB) over the off phase (design failures row 42) | >= 1.0 V | 1.319 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_pgd_g | g switch gate-drive power at 4 MHz, one switch | <= 0.45 uW | 0.4341 | tt | - | the bench's own netlists | met |
| bsw_pgd_l | l switch gate-drive power at 4 MHz, one switch | <= 1.2 uW | 1.671 | tt | - | the bench's own netlists | missed |
| bsw_pgd_in | in switch gate-drive power at 4 MHz, one switch | <= 2.2 uW | 2.191 | tt | - | the bench's own netlists | met |
| bsw_pgd_r | r switch gate-drive power at 4 MHz, one switch | <= 4.5 uW | 4.288 | tt | - | the bench's own netlists | met |
| bsw_dr6 | h switch held off with X and Y swapped, X = 1.5 VIN, Y = 0 (design review DR6) | <= 10 nA | 0.08818 | ff_1v65_70c | 0.007522-0.08818 | the bench's own netlists | met |
| bsw_pgd_h | h switch gate drive and driver domain at 4 MHz, a switch (design review DC1) | <= 1.5 uW | 2.657 | tt | - | the bench's own netlists | missed |
| bsw_off_h_a_i | h switch held off at X = 0.5 VIN, Y = 2 VIN (H2 in phase 1, H3 in phase 2): current from Y or X (design review DC2, PD2) | <= 10 nA | 0.12 | ff_1v65_70c | 0.02378-0.12 | the bench's own netlists | met |
| bsw_off_h_a_v | the same case: the off gate's height above min(X, Y) (design review DC2, PD2) | <= 0.1 V | 3.164e-06 | ff_1v65_70c | 1.819e-06-3.164e-06 | the bench's own netlists | met |
| bsw_off_h_b_i | h switch held off at X = 1.5 VIN, Y = 1.89 VIN (H1 in phase 2: X 0.39 VIN under VOUT_H): current from Y or X (design review DC2, PD2) | <= 10 nA | 0.6496 | ss_1v40_0c | 0.06125-0.6496 | the bench's own netlists | met |
| bsw_off_h_b_v | the same case: the off gate's height above min(X, Y) (design review DC2, PD2) | <= 0.1 V | 0.008045 | ss_1v40_0c | 9.156e-07-0.008045 | the bench's own netlists | met |
| bsw_off_h_c_i | h switch held off at X = VIN, Y = 0.3 V (VOUT_H drained below T: Y the lower terminal): current from Y or X (design review DC2, PD2) | <= 10 nA | 0.06004 | ff_1v65_70c | 0.006522-0.06004 | the bench's own netlists | met |
| bsw_off_h_c_v | the same case: the off gate's height above min(X, Y) (design review DC2, PD2) | <= 0.1 V | 2.094e-06 | ff_1v65_70c | 1.278e-06-2.094e-06 | the bench's own netlists | met |
| lvlshift_dead_time | turn-on edge delay of the level shifter (design review DR2) | >= 6 ns | 9.057 | ff_1v65_70c | 9.057-15.72 | schematic | met |
| lvlshift_hold_off | an enable's shifter with VLOGIC absent and its hold (HOFF) on: OUT stays off (design review CR4) | <= 0.05 V | 3.957e-06 | ff_1v65_70c | 9.797e-07-3.957e-06 | schematic | met |
| lvlshift_hold_on | PRE's shifter with VLOGIC absent and its hold (HON) on: OUT over VIN (design review CR4) | >= 0.95 | 0.9996 | ff_1v65_70c | 0.9996-0.9998 | schematic | met |
| vlcpor_trip_fall | the cut-rail detector's hold on a slowly falling rail: VLC where HOLD rises (architecture section 5) | >= 0.9 V | 0.9691 | ss_1v40_0c | 0.9691-1.038 | the bench's own netlists | met |
| vlcpor_trip_rise | the same on a rising rail, where the detector flips: 50 mV under the VLOGIC minimum of 1.14 V | <= 1.09 V | 1.072 | ff_1v65_70c | 1.004-1.072 | the bench's own netlists | met |
| vlcpor_step_excursion | the detector's inner nodes (DETN, the NMOS string's nodes, the shorted PMOS node) outside GND..VIN at a 5 ns release and a 30 ns entry of the cut rail: no junction forward past the well rows' 0.3 V (architecture section 4) | <= 0.3 V | 0.2428 | ff_1v65_70c | 0.2011-0.2428 | the bench's own netlists | met |
| vlcpor_trip_rise_range | the detector's rising trip at VIN 1.40 and 1.65 V, 0 and 70 C, the rail ramping to the VLOGIC minimum: it flips below 1.14 V | <= 1.14 V | 1.121 | ss_1v40_0c temp=0 vdd=1.65 vlogic=1.14 | 0.9502-1.121 | the bench's own netlists | met |
| vlcpor_trip_fall_range | the hold on a slowly falling rail at VIN 1.40 and 1.65 V, 0 and 70 C (architecture section 5) | >= 0.9 V | 0.9171 | ff_1v65_70c temp=70 vdd=1.4 vlogic=1.14 | 0.9171-1.089 | the bench's own netlists | met |
| vlcpor_hold_range | HOLD once the rail stands at 1.14 V, at VIN 1.40 and 1.65 V, 0 and 70 C: the hold has let go | <= 0.1 V | 5.359e-08 | ff_1v65_70c temp=70 vdd=1.4 vlogic=1.14 | 1.308e-11-5.359e-08 | the bench's own netlists | met |
| function_hivin_cold | cold start with the logic acting at VIN 1.65 V, 0 C and VLOGIC 1.14 V: both outputs above their limits, phases in order without overlap | >= 1 | 1 | ss_1v40_0c temp=0 vdd=1.65 vlogic=1.14 | 1-1 | schematic | met |
| startup_hivin_cold | the same cold start until both outputs stay within 95% of settled | <= 20 us | 3.183 | ss_1v40_0c temp=0 vdd=1.65 vlogic=1.14 | 3.023-3.183 | schematic | met |
| precharge_entry | precharge PMOS pulled on by PRE with the ring frozen at each phase's levels: worst \|Vgs\|, \|Vgd\| or \|Vgb\| that PRE adds, 0.3 V under the kit's 3.3 V (architecture section 5; design review DC5) | <= 3.0 V | 2.473 | ff_1v65_70c | 2.1-2.473 | schematic | met |
| precharge_c3 | C3 from empty to 90% of VIN in power-down | <= 2 us | 1.118 | ss_1v40_0c | 0.8174-1.118 | schematic | met |
| precharge_hold | precharge hold current in power-down | <= 30 nA | 0.0157 | ff_1v65_70c | - | schematic | met |
| maxsel_err | M within 0.1 V of max(A, B) once \|A - B\| > 0.9 V | <= 100 mV | 0.9333 | ss_1v40_0c | 0.56-0.9333 | the bench's own netlists | met |
| maxsel_low | M never more than 0.3 V below max(A, B) | <= 300 mV | 581.3 | ss_1v40_0c | 341.8-581.3 | the bench's own netlists | out of reach |
| ctrl_reset_safe | in reset every switch enable is off and PRE is on, at the kit inverters' outputs (design review DR7) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| ctrl_pd_safe | pd with the clock stopped turns every enable off and PRE on (design review DR7) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| ctrl_phases | after the wake order the three phases come in order | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |

The drawn core, judged alone by `signoff run signoff/core.toml` in the same run: the kit's DRC
finds no error, the planted layout fault is caught, and its area reads 70,817 µm². The drawing
is of the switch drivers before their power budgets (section 9), so its extraction no longer
matches the core's schematic, and its one row has no figure in this run. The figures below are
from the CI run of 1ba5d8f, with the drivers of that time, on the extracted layout inside the
running macro (drive bench):

| row | what | limit | tt | ff_1v65_70c | ss_1v40_0c | source | status |
|---|---|---|---|---|---|---|---|
| gate_drive_h | least Vgs of the three h switches over VIN, the extracted core in the running macro at rated loads | >= 0.9 | 0.913 | 0.920 | no figure: the macro with the extracted core stops converting (VOUT_H 0.770·VIN) | extracted layout | pending |

The macro's own rows in the table above run on the core's schematic.

## 5. Typical curves

### 5.1 Efficiency and outputs against load

![Efficiency and outputs against load](load.png)

*Lines: the model (`model/`), both loads the same fraction of their rated currents (20 µA, 50 µA),
its parameters from the block benches at each corner; dots: the transistor run of the whole
macro (schematic) at the rated resistor loads (1.85·VIN / 20 µA and 0.44·VIN / 50 µA, a few
percent above the rated currents). Model bench of the CI run of 18307f0; drawn by
`scripts/plot_load.py` from its `model_sweep.csv` and `model_params.json`.*

At rated load the model's VOUT_H lies within 0.32–0.55 % of the transistors' (row
`model_vout_h`), VOUT_L within 0.04–0.21 %, and the model's VOUT_L ripple 39.4–41.6 mV against the
transistors' 39.5–41.3 mV. The model's efficiency reads 2.4–2.8 points above the transistors'
(64.68 % against 62.05 % at tt, 61.63 % against 59.22 % at ff_1v65_70c): the part of the ring's
fixed loss (precharge, wells, the drivers' work in the running ring beyond the bsw bench) that
it does not yet count.

### 5.2 Output ripple

![Outputs at rated load](ripple_tt.png)

*Both outputs over the last four 4 MHz periods at tt and rated loads, 100 pF each (schematic;
loaded bench of the CI run of 18307f0). Drawn by `scripts/plot_ripple.py` from the run's
`loaded.txt`.*

VOUT_L is fed in two of the three phases (La in PHI1, Lb in PHI2) and falls at its load's
I / C in the third; with 56 pF on chip beside the 100 pF load its ripple is 39.5–41.3 mV over
the corners (stretch row `ripple_l`, 40 mV: met at ff_1v65_70c, missed at tt and
ss_1v40_0c). VOUT_H reads 55.4–58.7 mV over the last microsecond of the same runs.

### 5.3 Wake from power-down

![Wake at tt](wake_tt.png)

*Wake from power-down at tt with rated loads (schematic; wake bench of the CI run of 18307f0:
PD falls at 2.5 µs, the ring runs after the wake order, both outputs within 95 % of settled
3.209 µs after PD falls; 2.99–3.71 µs over the corners); thin lines the nodes, grey the outputs' running means over one 4 MHz period. Drawn by
`scripts/plot_startup.py` from the run's `wake.txt`.*

### 5.4 Cold start

![Cold start at tt](startup_tt.png)

*Cold start at tt with rated loads, every capacitor empty (schematic; function bench of the CI
run of 18307f0: both outputs within 95 % of settled after 3.214 µs; 2.99–3.74 µs over the
corners; 3.02 and 3.18 µs at VIN 1.65 V, 0 °C and VLOGIC 1.14 V with typical and slow
transistors). Drawn by `scripts/plot_startup.py` from the run's `function.txt`.*

## 6. Power-down and wake

PD is level-shifted into the VIN domain. In power-down every power switch is off with its gate
clamped to GND, the precharge path holds C3 at VIN and C1 + C2 in series across VIN, both outputs
are open (their loads drain them), an hv PMOS header cuts the logic rail VLC from VLOGIC, and CLK
may stop. Leaving power-down: PD falls, the header turns on, a detector on VLC (no bias current)
sees the rail up, a VIN-domain power-on reset holds the controller's RST_N about 0.3 µs longer, and
only then does the VIN-domain hold let go. The controller then runs its wake order: precharge
8 clock cycles, bootstrap refresh 4 cycles (every B node grounded so that every bootstrap
capacitor charges to VIN, R2 joining T1 to B2 in the last cycle), then RUN with `ready` high.

In the CI run of 18307f0 (schematic): 8.7 nA from VIN and VLOGIC together in power-down at
ff_1v65_70c with the clock stopped (pdn bench; limit 150 nA), and both outputs within 95 % of
settled 2.99–3.71 µs after PD falls (wake bench, rated loads; limit 10 µs).

## 7. Supply order

VIN may come first. While VLOGIC is absent or below its working level the VIN domain holds the
power-down state (every enable off, PRE on), so no power switch conducts and the cell sees only
leakage; once VLOGIC rises the macro wakes as from power-down (rows `supply_order_*` in
section 4). In the CI run of 18307f0 (schematic, supply_order bench, VLOGIC 5 µs after VIN): every
enable stays off and PRE on at every corner, the cell gives 0.37–9.8 nA in the last microsecond
before VLOGIC rises, the hold lets go 0.50–0.76 µs after VLOGIC is up, and the outputs then reach
1.885–1.917·VIN and 0.453–0.469·VIN at rated loads.

## 8. Layout and area

![The drawn core](core_layout.png)

*The drawn core: the 13 bootstrapped switches with their drivers and bootstrap capacitors, drawn by
`layout/core.py` from the kit's PCells; bottom to top G1–G3, R1–R3, INa, INb, La, Lb, H1–H3.
Picture from its GDS by `layout/snapshot.py`.*

| part | area | source |
|---|---|---|
| core (13 switches with drivers and bootstrap capacitors) | 70,817 µm² (0.071 mm²) | `signoff run signoff/core.toml`, CI run of 18307f0; 72,445 µm² in the script's own outline, 121.5 × 596.4 µm |
| controller `pitsplit_ctrl` (sg13g2_stdcell, 72 cells) | 136 × 139 µm die | `make flow`, the kit's stock OpenROAD flow (logic_flow bench of the same run) |

The core is over the architecture's 0.05 mm² (its r bootstrap capacitors and kick capacitors are
drawn in one column). The ring's MIM capacitors, the level shifters and the precharge lie outside
the drawn core and have no layout here.

## 9. Not met

Rows of the specification and the project not met in the CI run of 18307f0 (schematic), each with
its reason in `signoff/pending`:

| row | limit | figure | note |
|---|---|---|---|
| efficiency | >= 60 % | 59.22 % at ff_1v65_70c (62.05 tt, 64.41 ss_1v40_0c) | the ring's fixed loss, ~72 µW at ff; the h and l drivers over their budgets |
| noload_power | <= 40 µW | 56.00 µW at tt | item by item in the README's results; six recorded attempts |
| ripple_l (stretch) | <= 40 mV | 41.34 mV at ss_1v40_0c | VOUT_L's 156 pF alone in its unfed phase |
| efficiency_typ (stretch) | >= 75 % | 62.05 % at tt | as efficiency |
| bsw_pgd_h, bsw_pgd_l | <= 1.5, 1.2 µW | 2.66, 1.67 µW at tt | the h domain still swings 2·VIN; l's drawn S and e wires |
| well_fwd, well_fwd_wake, well_fwd_pd | <= 0.3 V | 1.49, 1.48, 1.28 V at ff_1v65_70c | R2's refill PMOS source above its n-well; the h latch's PMOS drain after a power-down entry |
| maxsel_low | <= 300 mV | 581 mV at ss_1v40_0c | out of reach after three recorded attempts; the users hold M |
| gate_drive_h (core) | >= 0.9·VIN | no figure | the drawn core is of the drivers before their budgets; its extraction no longer matches |

Not yet built: the macro's rows on the extracted core (the macro runs on the core's schematic),
the core redrawn to the budgeted drivers, the core's LVS (stops at the schematic's wire-load
estimates, then at signoff's reader on the kit's isolbox).

## 10. How the figures are made

Every transistor figure comes from ngspice 45 with the kit's models at the corner, the whole macro
in transistors with the controller acting through d_cosim (Verilator), and the synthesised
controller's own supply power from its sg13g2 netlist in transistors at the same corner. Power
counts the VIN and VLOGIC pins over whole 4 MHz periods in steady state. The model's figures come
from `model/`, its parameters from block benches at the same corner in the same run. A figure's
source is named in its row (section 4).
