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

The conditions under which every figure of section 4 holds; the three corners of section 4 span
them.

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

Every figure in this section comes from one run: `.ci/run` on a clean clone of commit fec6c2e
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
| vout_h | VOUT_H / VIN at 20 uA, VOUT_L at 50 uA, 100 pF each | >= 1.85 x VIN | 1.894 | ss_1v40_0c | 1.894-1.923 | schematic | met |
| vout_l | VOUT_L / VIN at 50 uA, VOUT_H at 20 uA, 100 pF each | >= 0.44 x VIN | 0.4562 | ss_1v40_0c | 0.4562-0.4716 | schematic | met |
| efficiency | efficiency with both outputs at rated load, VIN and logic supplies counted | >= 60 % | 54.4 | ff_1v65_70c | 54.4-60.81 | schematic | missed |
| noload_power | input power with both outputs unloaded, VIN and logic supplies | <= 40 uW | 67.94 | tt | - | schematic | missed |
| wake | from leaving power-down until both outputs stay within 95% of settled, 100 pF and rated load each | <= 10 us | 3.152 | ss_1v40_0c | 2.626-3.152 | schematic | met |
| pdn_current | power-down current from VIN and logic supplies together, clock stopped | <= 150 nA | 3 | ff_1v65_70c | - | schematic | met |
| model_vout_h | model VOUT_H at 20 uA against a transistor run at the same corner, absolute error | <= 2 % | 0.6934 | ss_1v40_0c | 0.4947-0.6934 | model against the schematic | met |
| ripple_l | VOUT_L ripple peak-to-peak at 50 uA with 100 pF | <= 40 mV | 62.19 | tt | 60.1-62.19 | schematic | stretch, missed |
| efficiency_typ | efficiency at typical, both outputs at rated load | >= 75 % | 58.07 | tt | - | schematic | stretch, missed |
| function_tt | whole circuit with the logic acting: cold start, both outputs above their limits, phases in order without overlap | >= 1 | 1 | tt | - | schematic | met |
| function | the same at every corner | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| startup | cold start with all capacitors empty until both outputs stay within 95% of settled | <= 20 us | 3.328 | ss_1v40_0c | 2.795-3.328 | schematic | met |
| nonoverlap | least gap between one power switch ceasing to conduct and the next starting, over every edge type | >= 1 ns | 1.766 | ff_1v65_70c | 1.766-4.05 | schematic | met |
| nonoverlap_mismatch | the same over 20 fixed-seed mismatch samples at typical | >= 1 ns | 2.47 | tt sample 9 | 2.47-2.961 | schematic | met |
| vout_h_mismatch |  | >= 1.85 x VIN | 1.916 | tt sample 2 | 1.916-1.916 | schematic | met |
| vout_l_mismatch |  | >= 0.44 x VIN | 0.4672 | tt sample 4 | 0.4672-0.4676 | schematic | met |
| efficiency_mismatch |  | >= 60 % | 58.02 | tt sample 3 | 58.02-58.1 | schematic | missed |
| logic_bench | self-checking bench of pitsplit_ctrl around its reference model | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_reset | outputs that are unknown after reset, in Icarus | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_route | routing violations of the stock OpenROAD flow on sg13g2_stdcell | <= 0 | 0 | tt | - | the bench's own netlists | met |
| logic_setup | worst setup slack at the kit's slow and fast Liberty, 5% derate | >= 0 ns | 7.996 | tt | - | the bench's own netlists | met |
| logic_hold | worst hold slack at the kit's slow and fast Liberty, 5% derate | >= 0 ns | 0.1274 | tt | - | the bench's own netlists | met |
| supply_order_off | VIN up, VLOGIC absent: every switch enable stays off (< 0.2 VIN) and PRE on (> 0.8 VIN) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| supply_order_iin | VIN current in the last microsecond before VLOGIC rises (within the power-down limit) | <= 150 nA | 83.86 | ss_1v40_0c | 68.99-83.86 | schematic | met |
| supply_order_start | start-up of the cut-rail detector and power-on reset: VLOGIC up to the hold's release | <= 2 us | 0.5149 | ss_1v40_0c | 0.2707-0.5149 | schematic | met |
| supply_order_vout_h | after the late VLOGIC, VOUT_H / VIN at 20 uA with VOUT_L at 50 uA | >= 1.85 | 1.894 | ss_1v40_0c | 1.894-1.923 | schematic | met |
| supply_order_vout_l | after the late VLOGIC, VOUT_L / VIN at 50 uA with VOUT_H at 20 uA | >= 0.44 | 0.4562 | ss_1v40_0c | 0.4562-0.4716 | schematic | met |
| stress_vds | worst \|Vds\| of any hv device over a cold start (the kit's stated maximum between two terminals) | <= 3.3 V | 3.235 | ff_1v65_70c | - | schematic | met |
| stress_vgs | worst \|Vgs\| of any hv device over a cold start | <= 3.3 V | 3.323 | ff_1v65_70c | - | schematic | missed |
| stress_vgd | worst \|Vgd\| of any hv device over a cold start | <= 3.3 V | 3.276 | ff_1v65_70c | - | schematic | met |
| stress_bulk | worst \|Vdb\|, \|Vsb\| or \|Vgb\| of any hv device over a cold start (second review, case 1) | <= 3.3 V | 3.323 | ff_1v65_70c | - | schematic | missed |
| well_fwd | worst forward bias of any well junction over a cold start: hv NMOS bulk to source and drain, hv PMOS source and drain to n-well, isolbox p-well and substrate to isolation (architecture section 4; second review, PC2) | <= 0.3 V | 1.37 | ff_1v65_70c | - | schematic | missed |
| stress_wake_vds | the same over a wake from a long power-down: \|Vds\| (second review, case 2) | <= 3.3 V | 3.235 | ff_1v65_70c | - | schematic | met |
| stress_wake_vgs | the same over a wake from a long power-down: \|Vgs\| (second review, case 2) | <= 3.3 V | 3.323 | ff_1v65_70c | - | schematic | missed |
| stress_wake_vgd | the same over a wake from a long power-down: \|Vgd\| (second review, case 2) | <= 3.3 V | 3.276 | ff_1v65_70c | - | schematic | met |
| stress_wake_bulk | the same over a wake from a long power-down: \|Vdb\|, \|Vsb\|, \|Vgb\| (second review, case 2) | <= 3.3 V | 3.323 | ff_1v65_70c | - | schematic | missed |
| well_fwd_wake | the same over the hold in power-down and the wake from it: worst forward bias of any well junction (architecture section 4; second review, PC2) | <= 0.3 V | 1.37 | ff_1v65_70c | - | schematic | missed |
| bsw_ron_g | g switch on-resistance at level 0, with its Cb droop | <= 200 ohm | 171 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_l | l switch on-resistance at 0.5 VIN (design review DR10) | <= 100 ohm | 93.44 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_in | in switch on-resistance at 1.0 VIN (design review DR10) | <= 100 ohm | 94.82 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_r | r switch on-resistance at 1.5 VIN | <= 200 ohm | 152.5 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_ron_h | h switch on-resistance at 2.0 VIN | <= 600 ohm | 449.2 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_h | h switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.15 V | 0.6395 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_r | r switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.25 V | 0.5705 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_vov_in | in switch overdrive after the Cb droop, with body effect (design review DR5) | >= 0.25 V | 0.3512 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_cbq_h | h class: Cb VIN over the charge Cb gives up a cycle (design review DR5) | >= 25 | 27.87 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_cbq_r | r class: Cb VIN over the charge Cb gives up a cycle (design review DR5) | >= 25 | 26.11 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_dr4 | h switch closing onto X = Y = 2 VIN: gate - X at least VIN - 55 mV (design review DR4) | >= 1.345 V | 1.346 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_r_move | r switch whose terminals fall from 1.5 to 0.5 VIN inside its on window (R2 at the phase edge): gate - X over VIN after the fall | >= 0.9 | 0.9508 | ss_1v40_0c | - | the bench's own netlists | met |
| bsw_dr6 | h switch held off with X and Y swapped, X = 1.5 VIN, Y = 0 (design review DR6) | <= 10 nA | 0.07751 | ff_1v65_70c | 0.001466-0.07751 | the bench's own netlists | met |
| lvlshift_dead_time | turn-on edge delay of the level shifter (design review DR2) | >= 6 ns | 7.833 | ff_1v65_70c | 7.833-14.33 | schematic | met |
| lvlshift_hold_off | an enable's shifter with VLOGIC absent and its hold (HOFF) on: OUT stays off (design review CR4) | <= 0.05 V | 4.135e-06 | ff_1v65_70c | 1.074e-06-4.135e-06 | schematic | met |
| lvlshift_hold_on | PRE's shifter with VLOGIC absent and its hold (HON) on: OUT over VIN (design review CR4) | >= 0.95 | 0.9996 | ff_1v65_70c | 0.9996-0.9998 | schematic | met |
| precharge_c3 | C3 from empty to 90% of VIN in power-down | <= 2 us | 1.37 | ss_1v40_0c | 0.999-1.37 | schematic | met |
| precharge_hold | precharge hold current in power-down | <= 30 nA | 0.01479 | ff_1v65_70c | - | schematic | met |
| maxsel_err | M within 0.1 V of max(A, B) once \|A - B\| > 0.9 V | <= 100 mV | 0.9333 | ss_1v40_0c | 0.56-0.9333 | the bench's own netlists | met |
| maxsel_low | M never more than 0.3 V below max(A, B) | <= 300 mV | 581.3 | ss_1v40_0c | 341.8-581.3 | the bench's own netlists | out of reach |
| ctrl_reset_safe | in reset every switch enable is off and PRE is on, at the kit inverters' outputs (design review DR7) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| ctrl_pd_safe | pd with the clock stopped turns every enable off and PRE on (design review DR7) | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |
| ctrl_phases | after the wake order the three phases come in order | >= 1 | 1 | ff_1v65_70c | 1-1 | schematic | met |

The drawn core, judged alone by `signoff run signoff/core.toml` in the same run: the kit's DRC
finds no error, the project's extraction matches the schematic (286 devices, 132 nets), the
planted layout fault is caught, and its area reads 70,817 µm². Its one row, on the extracted
layout inside the running macro (drive bench):

| row | what | limit | tt | ff_1v65_70c | ss_1v40_0c | source | status |
|---|---|---|---|---|---|---|---|
| gate_drive_h | least Vgs of the three h switches over VIN, the extracted core in the running macro at rated loads | >= 0.9 | 0.913 | 0.920 | no figure: the macro with the extracted core stops converting (VOUT_H 0.770·VIN) | extracted layout | pending |

The macro's own rows in the table above run on the core's schematic; with the extracted core
VOUT_H reads 1.894·VIN at tt and 1.904·VIN at ff_1v65_70c in the same run (drive bench).

## 5. Typical curves

### 5.1 Efficiency and outputs against load

![Efficiency and outputs against load](load.png)

*Lines: the model (`model/`), both loads the same fraction of their rated currents (20 µA, 50 µA),
its parameters from the block benches at each corner; dots: the transistor run of the whole
macro (schematic) at the rated resistor loads (1.85·VIN / 20 µA and 0.44·VIN / 50 µA, a few
percent above the rated currents). Model bench of the CI run of fec6c2e; drawn by
`scripts/plot_load.py` from its `model_sweep.csv` and `model_params.json`.*

At rated load the model's VOUT_H lies within 0.49–0.69 % of the transistors' (row
`model_vout_h`), VOUT_L within 0.03–0.25 %, and the model's VOUT_L ripple 58.9–60.2 mV against the
transistors' 60.1–62.2 mV. The model's efficiency reads 3.5–4.0 points above the transistors'
(61.6 % against 58.1 % at tt): its input power is 9.0 µW (tt) to 12.7 µW (ff_1v65_70c) short of
the transistor run's, the part of the ring's fixed loss (precharge, wells, the drivers' work in
the running ring beyond the bsw bench) that it does not yet count. Where the model puts the input
at tt and rated load: the 13 switch drivers 34.6 µW, the level shifters 5.3, the logic 3.6, the
ring (conduction, charge sharing and the plates, of which the bottom plates about 19) 18.9 µW.

### 5.2 Output ripple

![Outputs at rated load](ripple_tt.png)

*Both outputs over the last four 4 MHz periods at tt and rated loads, 100 pF each (schematic;
loaded bench of the CI run of fec6c2e). Drawn by `scripts/plot_ripple.py` from the run's
`loaded.txt`.*

VOUT_L is fed in two of the three phases (La in PHI1, Lb in PHI2) and falls at its load's
I / C in the third; its ripple is 60.1–62.2 mV over the corners (stretch row `ripple_l`, 40 mV, not
met). VOUT_H reads 51.5–53.9 mV.

### 5.3 Wake from power-down

![Wake at tt](wake_tt.png)

*Wake from power-down at tt with rated loads (schematic; wake bench of the CI run of fec6c2e:
PD falls at 2.5 µs, the ring runs after the wake order from about 4 µs, both outputs within
95 % of settled 2.735 µs after PD falls; 2.63–3.15 µs over the
corners); thin lines the nodes, grey the outputs' running means over one 4 MHz period. Drawn by
`scripts/plot_startup.py` from the run's `wake.txt`.*

### 5.4 Cold start

![Cold start at tt](startup_tt.png)

*Cold start at tt with rated loads, every capacitor empty (schematic; function bench of the CI
run of fec6c2e: both outputs within 95 % of settled after 2.904 µs; 2.80–3.33 µs over the
corners). Drawn by `scripts/plot_startup.py` from the run's `function.txt`.*

## 6. Power-down and wake

PD is level-shifted into the VIN domain. In power-down every power switch is off with its gate
clamped to GND, the precharge path holds C3 at VIN and C1 + C2 in series across VIN, both outputs
are open (their loads drain them), an hv PMOS header cuts the logic rail VLC from VLOGIC, and CLK
may stop. Leaving power-down: PD falls, the header turns on, a detector on VLC (no bias current)
sees the rail up, a VIN-domain power-on reset holds the controller's RST_N about 0.3 µs longer, and
only then does the VIN-domain hold let go. The controller then runs its wake order: precharge
8 clock cycles, bootstrap refresh 4 cycles (every B node grounded so that every bootstrap
capacitor charges to VIN, R2 joining T1 to B2 in the last cycle), then RUN with `ready` high.

In the CI run of fec6c2e (schematic): 3.0 nA from VIN and VLOGIC together in power-down at
ff_1v65_70c with the clock stopped (pdn bench; limit 150 nA), and both outputs within 95 % of
settled 2.63–3.15 µs after PD falls (wake bench, rated loads; limit 10 µs).

## 7. Supply order

VIN may come first. While VLOGIC is absent or below its working level the VIN domain holds the
power-down state (every enable off, PRE on), so no power switch conducts and the cell sees only
leakage; once VLOGIC rises the macro wakes as from power-down (rows `supply_order_*` in
section 4). In the CI run of fec6c2e (schematic, supply_order bench, VLOGIC 5 µs after VIN): every
enable stays off and PRE on at every corner, the cell gives 69–84 nA in the last microsecond
before VLOGIC rises, the hold lets go 0.27–0.51 µs after VLOGIC is up, and the outputs then reach
1.894–1.923·VIN and 0.456–0.472·VIN at rated loads.

## 8. Layout and area

![The drawn core](core_layout.png)

*The drawn core: the 13 bootstrapped switches with their drivers and bootstrap capacitors, drawn by
`layout/core.py` from the kit's PCells; bottom to top G1–G3, R1–R3, INa, INb, La, Lb, H1–H3.
Picture from its GDS by `layout/snapshot.py`.*

| part | area | source |
|---|---|---|
| core (13 switches with drivers and bootstrap capacitors) | 70,817 µm² (0.071 mm²) | `signoff run signoff/core.toml`, CI run of fec6c2e; 72,445 µm² in the script's own outline, 121.5 × 596.4 µm |
| controller `pitsplit_ctrl` (sg13g2_stdcell, 72 cells) | 136 × 139 µm die | `make flow`, the kit's stock OpenROAD flow (logic_flow bench of the same run) |

The core is over the architecture's 0.05 mm² (its r bootstrap capacitors and kick capacitors are
drawn in one column). The ring's MIM capacitors, the level shifters and the precharge lie outside
the drawn core and have no layout here.

## 9. Not met

Rows of the specification and the project not met in the CI run of fec6c2e (schematic), each with
its reason in `signoff/pending`:

| row | limit | figure | note |
|---|---|---|---|
| efficiency | >= 60 % | 54.40 % at ff_1v65_70c (58.07 tt, 60.81 ss_1v40_0c) | the ring's fixed loss: the 13 switch drivers ~35 µW at tt |
| efficiency_mismatch | >= 60 % | 58.02 % at tt (4 samples, 58.02–58.10) | as efficiency |
| noload_power | <= 40 µW | 67.94 µW at tt | ring 59.1 (drivers, precharge, plates, wells), level shifters 5.1, VLOGIC pin 0.7, logic 3.1 |
| ripple_l (stretch) | <= 40 mV | 62.19 mV at tt | VOUT_L's 100 pF alone in its unfed phase |
| efficiency_typ (stretch) | >= 75 % | 58.07 % at tt | as efficiency |
| stress_vgs, stress_bulk, stress_wake_vgs, stress_wake_bulk | <= 3.3 V | 3.323 V at ff_1v65_70c | h1's PRE clamp NMOS, gate at 0 while its well follows 2·VIN |
| well_fwd, well_fwd_wake | <= 0.3 V | 1.370 V at ff_1v65_70c | the h latch's kicked node above its n-well |
| maxsel_low | <= 300 mV | 581 mV at ss_1v40_0c | out of reach after three recorded attempts; the users hold M |
| gate_drive_h (core) | >= 0.9·VIN | no figure at ss_1v40_0c (0.913 tt, 0.920 ff) | the macro with the extracted core does not convert at ss |

Not yet built: the macro's rows on the extracted core (the macro runs on the core's schematic),
the core's LVS (stops at the schematic's wire-load estimates, then at signoff's reader on the
kit's isolbox).

## 10. How the figures are made

Every transistor figure comes from ngspice 45 with the kit's models at the corner, the whole macro
in transistors with the controller acting through d_cosim (Verilator), and the synthesised
controller's own supply power from its sg13g2 netlist in transistors at the same corner. Power
counts the VIN and VLOGIC pins over whole 4 MHz periods in steady state. The model's figures come
from `model/`, its parameters from block benches at the same corner in the same run. A figure's
source is named in its row (section 4).
