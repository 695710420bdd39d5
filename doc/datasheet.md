# pitsplit — datasheet

Dual-output switched-capacitor converter macro, IHP SG13G2, for a wearable patch on one
silver-oxide cell.

## 1. Features

- VOUT_H = 2·VIN at 20 µA for the sensor domain, VOUT_L = VIN/2 at 50 µA for timekeeping.
- VIN 1.40–1.65 V (typical 1.55 V), 0–70 °C, no trim.
- One three-capacitor ring (C1/C2/C3 ≈ 40/80/80 pF of cap_cmim) switched at 4 MHz from a 12 MHz
  clock in three phases.
- Every NMOS power switch driven from its own bootstrap capacitor; the r and h switches in
  isolated p-wells; the off gate parked on the switch's lower terminal.
- Power-down held in the VIN domain, with the logic supply cut behind a header; wake in about
  3 µs; VIN may come before VLOGIC.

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

RUN_TEXT

TABLE

CORE_TEXT

## 5. Typical curves

### 5.1 Efficiency and outputs against load

LOAD_TEXT

### 5.2 Output ripple

RIPPLE_TEXT

### 5.3 Wake from power-down

![Wake at tt](wake_tt.png)

*Wake from power-down at tt with rated loads (schematic; `signoff sim signoff/pitsplit.toml wake
--corner tt` at commit 614f89d, t_settle 2.735 µs); thin lines the outputs, grey their running
means over one 4 MHz period. Drawn by `scripts/plot_startup.py` from the run's `wake.txt`.*

### 5.4 Cold start

![Cold start at tt](startup_tt.png)

*Cold start at tt with rated loads, every capacitor empty (schematic; function bench of the CI run
of commit 99cca29, an earlier switch driver). Drawn by `scripts/plot_startup.py`.*

## 6. Power-down and wake

PD is level-shifted into the VIN domain. In power-down every power switch is off with its gate
clamped to GND, the precharge path holds C3 at VIN and C1 + C2 in series across VIN, both outputs
are open (their loads drain them), an hv PMOS header cuts the logic rail VLC from VLOGIC, and CLK
may stop. Leaving power-down: PD falls, the header turns on, a detector on VLC (no bias current)
sees the rail up, a VIN-domain power-on reset holds the controller's RST_N about 0.3 µs longer, and
only then does the VIN-domain hold let go. The controller then runs its wake order: precharge
8 clock cycles, bootstrap refresh 4 cycles (every B node grounded so that every bootstrap
capacitor charges to VIN, R2 joining T1 to B2 in the last cycle), then RUN with `ready` high.

## 7. Supply order

VIN may come first. While VLOGIC is absent or below its working level the VIN domain holds the
power-down state (every enable off, PRE on), so no power switch conducts and the cell sees only
leakage; once VLOGIC rises the macro wakes as from power-down (rows `supply_order_*` in
section 4).

## 8. Layout and area

![The drawn core](core_layout.png)

*The drawn core: the 13 bootstrapped switches with their drivers and bootstrap capacitors, drawn by
`layout/core.py` from the kit's PCells; bottom to top G1–G3, R1–R3, INa, INb, La, Lb, H1–H3.
Picture from its GDS by `layout/snapshot.py`.*

AREA_TEXT

## 9. Not met

NOTMET_TEXT

## 10. How the figures are made

Every transistor figure comes from ngspice 45 with the kit's models at the corner, the whole macro
in transistors with the controller acting through d_cosim (Verilator), and the synthesised
controller's own supply power from its sg13g2 netlist in transistors at the same corner. Power
counts the VIN and VLOGIC pins over whole 4 MHz periods in steady state. The model's figures come
from `model/`, its parameters from block benches at the same corner in the same run. A figure's
source is named in its row: *schematic* (every block as transistors, the core as its schematic with
estimated wire loads), *extracted* (the drawn core's extraction in the running macro), or *model*.
