# pitsplit

pitsplit is a dual-output switched-capacitor converter macro on IHP SG13G2 for a wearable
biosensing patch powered by one silver-oxide button cell (VIN 1.40-1.65 V, typical 1.55 V). From
the cell it makes **VOUT_H = 2·VIN** for the electrode-bias and sensor domain (20 uA) and
**VOUT_L = VIN/2** for always-on timekeeping (50 uA), from one three-capacitor ring switched at
4 MHz. Every NMOS power switch is driven from its own bootstrap capacitor, charged to VIN while
the switch is off and referred to the level at which it conducts, so a switch sitting at 2·VIN
keeps its overdrive; its gate is parked on its lower terminal while off, so it swings about VIN,
and the r and h switches sit in isolated p-wells (the kit's isolbox).

```
 VLOGIC ─┐                     VIN ──┬──────────────┬──────────────┐
 CLK ──► pitsplit_ctrl (SV) ─14─► kit inv ─► lvlshift+dead-time ─14─► EN[13], PRE
 PD  ──►  3 phases, wake order   │              │                     │
 RST_N ►  ready ◄──              │          ┌───┴──────── ring ───────┴───────────────┐
                                 │          │ C1 C2 C3: 5/10/10 x cap_cmim + plates   │
                                 │          │ core: 13 x bsw (HV NMOS + its own Cb    │──► VOUT_H
                                 │          │        driver)                          │──► VOUT_L
                                 │          │ precharge: standby hold path (maxsel)   │
                                 │          └─────────────────────────────────────────┘
```

## Pins

| pin | level | what |
|---|---|---|
| VIN | 1.40-1.65 V | the cell; every power switch, driver and level shifter, and the power-down hold |
| VLOGIC | 1.14-1.26 V | the logic supply; reaches the controller only through the macro's header (VLC) |
| GND | 0 | substrate and return |
| VOUT_H | 2·VIN | sensor domain, 20 uA rated, 100 pF off chip |
| VOUT_L | VIN/2 | timekeeping domain, 50 uA rated, 100 pF off chip |
| PD | 0/VLOGIC | 1 = power-down: every switch off, the precharge holds the ring, the logic rail cut |
| CTL[14] | 0/VLC | the controller's active-low outputs (G1 G2 G3 R1 R2 R3 INA INB LA LB H1 H2 H3 PRE), each into a kit inverter in the macro |
| VLC | 0/VLOGIC | the cut logic rail: the controller's supply, off in power-down |
| RST_N | 0/VLC | the controller's reset from the macro's power-on reset on VLC: low until VLC is up and PD is low, and ~0.3 us more |

Power-down and supply order: PD is level-shifted into the VIN domain (pdshift); in power-down an
hv PMOS header (lheader) cuts VLC from VLOGIC, and a detector on VLC with no bias current
(vlcpor) holds RST_N low and every level shifter in its safe state (enables off, PRE on) until VLC
is back and ~0.3 us after RST_N rises. The same hold stands while VLOGIC is absent, so VIN may
come first; the controller always leaves power-down from reset (design review CR3, CR4, PC3).

## Results

The datasheet, `doc/datasheet.md`, holds every row with its limit, worst figure, corner and
source, the main curves, area, power-down, wake and supply order. The specification's rows
below are from `.ci/run` on a clean clone of commit 18307f0 (`signoff run` on both
configurations), ngspice 45 with the kit's models at the three locked corners, the logic acting
through d_cosim and the synthesised controller's own supply power from its sg13g2 netlist in
transistors. Every figure is from the **schematic** (the macro's rows do not yet run on the
drawn core) except the model's, which sets the Python model beside a transistor run of the whole
macro at the same corner. The worst of each row is over the corners (and samples) that it names;
a row that is not met stands in `signoff/pending` with its figure and reason. Settling (cold
start, wake) is that of each output's level, its running mean over one 4 MHz period.

| row (specification) | limit | worst | where | range over corners | status |
|---|---|---|---|---|---|
| VOUT_H / VIN at 20 uA, VOUT_L at 50 uA | >= 1.85 | 1.886 | ss_1v40_0c | 1.886-1.917 | met |
| VOUT_L / VIN at 50 uA, VOUT_H at 20 uA | >= 0.44 | 0.4531 | ss_1v40_0c | 0.453-0.469 | met |
| efficiency, both outputs at rated load | >= 60 % | 59.22 % | ff_1v65_70c | 59.22-64.41 % | **missed** (pending) |
| no-load input power | <= 40 uW | 56.00 uW | tt | - | **missed** (pending) |
| wake from power-down to 95 % | <= 10 us | 3.71 us | ss_1v40_0c | 2.99-3.71 us | met |
| power-down current, ff 1.65 V 70 C | <= 150 nA | 8.7 nA | ff_1v65_70c | - | met |
| model VOUT_H against transistors (model bench) | <= 2 % | 0.55 % | ss_1v40_0c | 0.32-0.55 % | met |
| VOUT_L ripple (stretch) | <= 40 mV | 41.3 mV | ss_1v40_0c | 39.5-41.3 mV | missed, stretch |
| efficiency at typical (stretch) | >= 75 % | 62.05 % | tt | - | missed, stretch |
| function at typical (cold start, outputs above limits, phases in order) | 1 | 1 | tt | - | met |
| function at every corner | 1 | 1 | all | - | met |
| cold start to 95 % | <= 20 us | 3.74 us | ss_1v40_0c | 2.99-3.74 us | met |
| cold start at VIN 1.65 V, 0 C, VLOGIC 1.14 V, typical and slow transistors | <= 20 us | 3.18 us | ss, 1.65 V, 0 C | 3.02-3.18 us | met |
| non-overlap at the power switches | >= 1 ns | 2.49 ns | ff_1v65_70c | 2.49-5.70 ns | met |
| non-overlap, 20 mismatch samples at tt | >= 1 ns | 3.25 ns | tt | 3.25-3.90 ns | met |
| VOUT_H / VIN, 4 mismatch samples | >= 1.85 | 1.907 | tt | 1.907-1.908 | met |
| VOUT_L / VIN, 4 mismatch samples | >= 0.44 | 0.4639 | tt | 0.4639-0.4641 | met |
| efficiency, 4 mismatch samples | >= 60 % | 61.94 % | tt | 61.94-62.07 % | met |
| controller against its reference model, RTL and netlist (Icarus) | 0 failures | 0 | - | - | met |
| controller pins unknown after reset and pd, RTL and netlist (Icarus) | 0 bits | 0 | - | - | met |
| controller in the stock OpenROAD flow: route violations / setup / hold slack (slow and fast Liberty, 5 % derate) | 0 / >= 0 / >= 0 ns | 0 / 7.996 / 0.127 ns | hold at fast | - | met |

Where the no-load power goes (tt, `noload` bench of the same run, item by item beside the
architecture's budgets in notes/attempts/noload_power_6.md): the 13 switches' drivers at their
VIN pins 16.65 uW (g 1.40, l 2.94, in 6.36, r 4.05, h 1.90), the flying capacitors' plates 10.2,
the ring's wiring 4.0, the rest of the ring's VIN (the drivers' parts drawn through the ring's
nodes and outputs, junctions, wells, precharge) 16.5, the 14 level shifters 4.0, the power-down
path (the cut-rail detector) 0.13, the VLOGIC pin 1.4 and the controller's netlist 3.1. On the bsw bench a switch draws g 0.43, l 1.67, in 2.19, r 4.29,
h 2.66 uW at tt against the architecture's 0.45/1.2/2.2/4.5/1.5. The project's own rows hold at
the slow corner for the switches (R_on 171/93/95/140/448 ohm for g/l/in/r/h against
200/100/100/200/600), for the level shifter's dead time and hold, the precharge and the
cut-rail detector's trips: 0.969-1.038 V falling and 1.004-1.072 V rising at the three locked
corners, and 0.917-1.089 V falling and 0.950-1.121 V rising over VIN 1.40 and 1.65 V, 0 and
70 C with VLOGIC at 1.14 V, with typical, slow and fast transistors (`vlcpor` bench). The device
stress checks at ff hold over a cold start, a wake and power-down entered in each phase
(`stress`, `stress_wake`, `stress_pd`); the well-junction rows read 1.28-1.49 V (a refill
PMOS's source and the h latch's PMOS drain above their n-wells): pending, with their reasons in
`signoff/pending`. The supply-order rows hold at every corner.

Beyond the three corners the project's runs cover the detector at VIN 1.40 and 1.65 V, 0 and
70 C (above) and the cold start at VIN 1.65 V, 0 C and VLOGIC 1.14 V with typical and slow
transistors (table). With slow transistors at VIN 1.40 V, at 50 and 70 C, the whole circuit's run
stops in the supply ramp, on an h switch's isolated p-well (datasheet, section 3), so those
crossings have no figure.

![Cold start at tt](doc/startup_tt.png)

*Cold start at tt with rated loads, from the function bench of the same run (schematic); thin
lines the nodes, grey the outputs' running means over one 4 MHz period. Drawn by
`scripts/plot_startup.py` from the run's `function.txt`.*

## The drawn core

![The drawn core](doc/core_layout.png)

*`core`, the 13 bootstrapped switches with their drivers and bootstrap capacitors, drawn by
`layout/core.py` (the kit's PCells, the script's own wires; `make layout`), the picture from its
GDS by `layout/snapshot.py`: bottom to top G1-G3, R1-R3, INa, INb, La, Lb, H1-H3.*

`signoff run signoff/core.toml` (in CI) judges it alone: the kit's DRC finds no error, the
project's extraction (`layout/extract.py`, `make pex`: Magic's devices and wiring with the kit's
isolbox restored) matches the schematic (286 devices, 132 nets, 2776 fF of wiring), the planted
layout fault (the ThickGateOx runs left out) is caught by DRC, and LVS stops before comparing (the
schematic's wire-load estimates, then signoff's reader on isolbox: both in `signoff/pending`).
Area 70,817 um² as signoff reads it (72,445 um² in the script's outline; over the architecture's
0.05 mm²). On the extraction, in the whole macro (the `drive` bench, CI run of fec6c2e, extracted
layout), the h switches keep 0.913 VIN of gate drive at tt and 0.920 at ff_1v65_70c (row
gate_drive_h, >= 0.90) with VOUT_H at 1.894 and 1.904 VIN; at ss_1v40_0c the macro with the drawn
core does not convert (VOUT_H 0.770 VIN: an l latch loses its off state with the drawn wiring,
design failures row 42), so the macro's own rows still run on the schematic core (`layout_core`,
`extracted_rows` in `signoff/pending`). How the core is drawn, checked and extracted: `doc/layout.md`.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `bsw` (the bootstrapped switch, five size classes), `maxsel`, `core` (13 switches), `lvlshift`, `precharge`, `ring`, `pitsplit` (top) |
| `rtl/` | `pitsplit_ctrl.sv` (phases and wake order) and its one-vector d_cosim wrapper |
| `benches/` | plain ngspice decks and their post-processors; `whole.py` is the command bench for the rows that need two simulations; `ctrl_tb.sv` and `ctrl_reset_tb.sv`, the controller's Icarus benches, run by `logic.py` (`make logic`) |
| `pmeas/` | the project's measurements (mean power, efficiency, ripple, settling, crossings, non-overlap), with tests in `tests/` |
| `scripts/` | synthesis of the controller and its SPICE netlist; the datasheet's table (`datasheet_table.py`) and curves (`plot_load.py`, `plot_ripple.py`, `plot_startup.py`, each from a run's files); `crossings.sh` and `crossings.toml` (`make crossings`, outside CI, table in `notes/crossings.md`) |
| `model/` | the converter model in Python (`pitsplit_model.py`: slow-switching output impedance from the schedule's charge flows, fast-switching from each class's on-resistance and window, the switched network solved exactly between the two for the ripple, bottom-plate, drive, level-shifter and logic power; `python3 -m model PARAMS.json OUT.csv` sweeps from no load to the rated currents); bench `model` (`benches/model.py`) takes its parameters from block runs at the corner and sets it beside a transistor run of the whole macro |
| `flow/` | the controller in the kit's stock OpenROAD flow: `config.mk`, `pitsplit_ctrl.sdc`, its track and routing-layer Tcl, and `run.py` (synthesis to the final route in build/flow, then route violations and slack at the slow and fast Liberty with `slack.tcl`; `make flow`, bench `logic_flow`) |
| `layout/` | KLayout scripts (the isolated-well test cell hsw_iso) and the project's extraction of cells with isolated wells (`make layout`, `make pex`; `doc/layout.md`) |
| `signoff/` | `pitsplit.toml` (cells, benches, rows), the locked limits, and `pending`: every row not met and every part not built yet |
| `doc/` | the documents: `datasheet.md` (the datasheet, with its PNG curves), `review.md` (the design review table), `design_review.rst` (the second review's cases), `layout.md` (the layout flow) |
| `notes/` | `failures.md`, the design failures met, with cause and fix; `crossings.md`, the crossings run; `attempts/`, the records of a row's three attempts where it stands out of reach |

## Tools

The project needs the machine's sign-off command, **`signoff`** (`signoff help`): it runs the
benches at the locked corners and judges every row. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. It also needs ngspice 45 with XSPICE d_cosim, Verilator, Yosys (with read_slang), Icarus
KLayout and Magic (layout and extraction), and the IHP SG13G2 kit under `$PDK_ROOT`.

## Use

```
make                                   # builds the controller for d_cosim and its sg13g2 netlist
make test                              # the measurements' tests (pytest)
signoff run signoff/pitsplit.toml      # the whole sign-off, every bench at every corner
```

While designing, one bench at one corner: `signoff sim signoff/pitsplit.toml BENCH --corner tt`.
CI is `.ci/run`: it installs what it uses, runs `make`, `make test`, prints `signoff/pending` and
runs `signoff run` on every configuration in `signoff/`.
