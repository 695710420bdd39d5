# pitsplit

pitsplit is a dual-output switched-capacitor converter macro on IHP SG13G2 for a wearable
biosensing patch powered by one silver-oxide button cell (VIN 1.40-1.65 V, typical 1.55 V). From
the cell it makes **VOUT_H = 2·VIN** for the electrode-bias and sensor domain (20 uA) and
**VOUT_L = VIN/2** for always-on timekeeping (50 uA), from one three-capacitor ring switched at
4 MHz. Every NMOS power switch is driven from its own bootstrap capacitor, charged to VIN and
referred to the switch's higher terminal, so a switch sitting at 2·VIN keeps its overdrive.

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

## Results

All figures are from the **schematic** (no block is drawn yet): `signoff run
signoff/pitsplit.toml` in CI on a clean clone of commit de58b4a, ngspice with the kit's models at
the three locked corners, the logic acting through d_cosim and the synthesised controller's own
supply power from its sg13g2 netlist in transistors. The worst of each row is over the corners
(and samples) that the row names; a row that is not met stands in `signoff/pending` with its
figure. The run's own table is `build/signoff/pitsplit/spec/table.md`. Settling (cold start, wake) is
that of each output's level, its running mean over one 4 MHz period, since the ripple has a
row of its own.

| row (specification) | limit | worst | where | range over corners | status |
|---|---|---|---|---|---|
| VOUT_H / VIN at 20 uA, VOUT_L at 50 uA | >= 1.85 | 1.901 | ss_1v40_0c | 1.901-1.933 | met |
| VOUT_L / VIN at 50 uA, VOUT_H at 20 uA | >= 0.44 | 0.4577 | ss_1v40_0c | 0.458-0.472 | met |
| efficiency, both outputs at rated load | >= 60 % | 54.6 % | ff_1v65_70c | 54.6-60.5 % | **missed** (pending) |
| no-load input power | <= 40 uW | 69.8 uW | tt | - | **missed** (pending) |
| wake from power-down to 95 % | <= 10 us | 2.43 us | ss_1v40_0c | 2.03-2.43 us | met |
| power-down current, ff 1.65 V 70 C | <= 150 nA | 235 nA | ff_1v65_70c | - | **missed** (pending) |
| model VOUT_H against transistors | <= 2 % | - | - | - | not built (pending) |
| VOUT_L ripple (stretch) | <= 40 mV | 61.8 mV | tt | 60.2-61.8 mV | missed, stretch |
| efficiency at typical (stretch) | >= 75 % | 57.7 % | tt | - | missed, stretch |
| function at typical (cold start, outputs above limits, phases in order) | 1 | 1 | tt | - | met |
| function at every corner | 1 | 1 | all | - | met |
| cold start to 95 % | <= 20 us | 2.70 us | ss_1v40_0c | 2.29-2.70 us | met |
| non-overlap at the power switches | >= 1 ns | 3.88 ns | ff_1v65_70c | 3.88-8.73 ns | met |
| non-overlap, 20 mismatch samples at tt | >= 1 ns | 4.99 ns | tt | 4.99-5.29 ns | met |
| VOUT_H / VIN, 4 mismatch samples | >= 1.85 | 1.924 | tt | - | met |
| VOUT_L / VIN, 4 mismatch samples | >= 0.44 | 0.468 | tt | - | met |
| efficiency, 4 mismatch samples | >= 60 % | 57.7 % | tt | - | **missed** (pending) |
| logic bench, reset test, flow (5 rows) | - | - | - | - | not built (pending) |

The project's own rows (architecture budgets) hold at the slow corner for the switches (R_on
173/97/97/178/520 ohm for g/l/in/r/h against 200/100/100/200/600, overdrive after the bootstrap
droop 0.20 V for h, bootstrap ratio 30 and 26 for h and r), for the level shifter's dead time
(7.8-14.3 ns) and the precharge (C3 to 90 % in 1.37 us at ss, 0.015 nA hold at ff). The device
stress check over a cold start and over a wake at ff (`stress`, `stress_wake`) finds the h and r
power gates at about 3·VIN = 4.8 V over their grounded bulk, beyond the kit's 3.3 V, and ~1 ns
turn-on spikes of 3.33-3.40 V: pending, with the reasons in `signoff/pending`. The same runs judge
every well junction (each hv NMOS bulk to its source and drain, each hv PMOS source and drain to
its n-well, each isolbox's p-well and substrate to its isolation) against 0.3 V of forward bias
(`well_fwd`, `well_fwd_wake`): 0.723 V over a cold start and 0.735 V over a wake at ff
(`signoff sim`, schematic, no mismatch samples), from the refill PMOS's well lagging VIN in the
supply ramp and C1 kicking its bottom plate 0.7 V below ground at the ring's first phase:
pending.

Where the power goes (no-load, tt, `noload` bench): 66.9 uW at the VIN and VLOGIC pins and 2.9 uW
in the controller's own netlist; the 13 switches' gate drive is about 41 uW of it (bsw bench:
the off gate sits at GND, so each gate swings 0 -> Y + VIN), which is the first cut's open item
(design review DR1, `notes/failures.md`).

![Cold start at tt](doc/startup_tt.png)

*Cold start at tt with rated loads, from the function bench of the same run (schematic); thin
lines the outputs, grey their running means over one 4 MHz period. Drawn by
`scripts/plot_startup.py` from the run's `function.txt`.*

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `bsw` (the bootstrapped switch, five size classes), `maxsel`, `core` (13 switches), `lvlshift`, `precharge`, `ring`, `pitsplit` (top) |
| `rtl/` | `pitsplit_ctrl.sv` (phases and wake order) and its one-vector d_cosim wrapper |
| `benches/` | plain ngspice decks and their post-processors; `whole.py` is the command bench for the rows that need two simulations |
| `pmeas/` | the project's measurements (mean power, efficiency, ripple, settling, crossings, non-overlap), with tests in `tests/` |
| `scripts/` | synthesis of the controller and its SPICE netlist; `crossings.sh` and `crossings.toml` (`make crossings`, outside CI, table in `notes/crossings.md`) |
| `layout/` | KLayout scripts (the power core `core`, the isolated-well test cell hsw_iso) and the project's extraction of cells with isolated wells (`make layout`, `make pex`; `doc/layout.md`) |
| `signoff/` | `pitsplit.toml` (cells, benches, rows), the locked limits, and `pending`: every row not met and every part not built yet |
| `doc/` | the documents: `review.md` (the design review table), `design_review.rst` (the second review's cases); `notes/failures.md` the design failures met |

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
