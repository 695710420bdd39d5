# Layout flow

How pitsplit's drawn cells are made and checked, what the flow gave on its proof (one h-class
power switch in its own isolated p-well, `hsw_iso`), and the drawn core (13 `bsw`, architecture
§3-§4) with the same pieces: `core`, below.

## How it works

| step | command | what it does |
|---|---|---|
| draw | `make layout` | runs each cell's KLayout script, `klayout -zz -r layout/CELL.py -rd out=build/gds/CELL.gds` with `KLAYOUT_PATH` on the kit's KLayout tree. The script places the kit's PCells (library `SG13_dev`, parameters as strings such as `'8u'`) one at a time and draws its own wires. GDS is built, never committed. |
| extract | `make pex` | `layout/extract.py CELL GDS SCHEMATIC OUT` writes `build/pex/CELL.spice`, the project's extraction of a cell that holds an isolated p-well (below). |
| check | `signoff run CONFIG --only drc,lvs,pex` | DRC with the kit's KLayout deck, LVS, parasitics; `signoff extract CONFIG CELL` for Magic's netlist of a cell without isolbox. |
| picture | `klayout -zz -r layout/snapshot.py -rd gds=... -rd png=...` | a PNG with the kit's layer colours. |

`layout/draw.py` holds the small pieces that every script uses (no router, no generator): `pcell`
(place one kit PCell), `rect`, `cuts` / `contacts` / `via1` (cut arrays with the rule enclosures),
`via` (a Via2 or Via3 array with its pads), `ptap` / `ptap_ring` (p+ ties), `pin` (metal, pin
shape and label in the top cell: signoff wants every port labelled on metal in the top cell),
`cell` / `place` / `label` (a cell of the script's own, its instance, a probe label without a
pin), `gate_bar` (joins a MOS PCell's poly fingers with a contacted bar and a Metal1 strap; the
kit's MOS PCell has no gate contact) and `iso_nmos`, an HV NMOS in the kit's `isolbox`:

- the `nmosHV` PCell; even source/drain strips (X) to a Metal1 bus under the device, odd strips
  (Y) up on Metal2 to a bus over the gate, the gate (G) on a poly bar over the device; one
  ThickGateOx over device and bar;
- the `isolbox` PCell (nBuLay under the inner p-well, an NWell ring with its n+ and contact ring,
  `cont_ring = 'O'`) sized around the device: 0.6 um from the ThickGateOx to a 0.5 um p+ tie ring
  of the well, 0.9 um from that to the NWell ring (NW.f1 asks 0.62 um where the tie is inside
  ThickGateOx);
- it returns the terminal boxes (X via, Y bus, G via on Metal2; the well's tie ring and the
  isolation ring on Metal1) and the isolbox's l and w, which the schematic must carry.

Spacings kept between wells (SG13G2 rules): n+ of a substrate device at least 1.0 um from nBuLay
(NBL.e; nBuLay lies 0.4 um inside the NWell ring's outer edge, so 2.0 um from that edge is used),
3.2 um of p-well between two nBuLay of different nets (NBL.c), 2.2 um between nBuLay and another
NWell (NBL.d); every n+ in a p-well within 20 um of a p+ tie (LU.b).

### The project's extraction of an isolated well (`layout/extract.py`)

Magic extracts no isolbox device, and signoff's own extraction refuses such a cell
(`signoff extract`: "Magic can't extract the isolbox of hsw_iso: name the project's own netlist
as its 'extracted'"). The script:

1. reads the GDS with the `klayout.db` module, finds each isolbox as the kit's KLayout LVS deck
   does (a Recog.diode ring over nBuLay holding the `isolbox` text), and flattens the cell;
2. runs Magic with the kit's magicrc on the flat GDS (`extract all`, `ext2spice cthresh 0`):
   devices with their junction areas, and all wiring capacitance, coupling included. The kit's
   Magic rules keep a p-well over nBuLay out of the substrate, so the NMOS inside gets that well
   as its bulk, and wires over the well couple to the well, not to GND;
3. restores one `isolbox` for each box drawn: S = the bulk net of the MOS devices inside the
   box's inner p-well (from Magic's .ext file, device positions), I = the net of Magic's dnwell
   under the NWell ring (`getnode` at a point of the ring), Bn = the substrate net, l and w = the
   drawn outer size of the NWell ring; each name as ext2spice writes it (an unlabelled
   substrate is `sub!` in the .ext file and `sub` in the netlist);
4. writes the netlist with the schematic's port order, each MOS with `pre_layout=0` (the wiring is
   extracted, so the kit model adds no estimate of its own), and Magic's zero-valued couplings
   dropped.

Anything it cannot find (a box without a MOS inside, one that is not three nets, a port that the
layout does not name) stops it with an error. The cell's `[[cell]]` entry then names it:
`extracted = "build/pex/CELL.spice"` with `parasitics = "c"`; `make` (and so CI) builds it.

## The proof: `hsw_iso`

![hsw_iso layout](hsw_iso_layout.png)

*`hsw_iso` (layout/hsw_iso.py): left, the h power NMOS (w 8 um, l 0.45 um, 4 fingers) in its
isolbox, 10.50 x 10.04 um; right, a 1 um driver NMOS on the substrate (G to GND, gate EN) with its
substrate tie. Ports X, Y, G on Metal2; W (the well's tie ring), NI (the isolation ring), EN, GND
on Metal1. Cell 152.8 um².*

Schematic `layout/hsw_iso.spice`: `XMS Y G X W sg13_hv_nmos w=8u l=0.45u ng=4`, `XMD G EN GND GND
sg13_hv_nmos w=1u l=0.45u ng=1`, `XISO W NI GND isolbox l=10.5u w=10.04u`. Scratch configuration
`dev/hsw_iso.toml` (kind analog, the core's corners; not committed) lists it with
`layout = "build/gds/{cell}.gds"` and `extracted = "build/pex/hsw_iso.spice"`.

What signoff did (`signoff run dev/hsw_iso.toml --only drc,lvs,pex`, signoff 1.6c):

| check | result |
|---|---|
| drc | **0 errors**, the kit's KLayout deck (5 s; density and antenna rules not run). The h floor unit (`bsw_h_floor`, below) also 0 after one fix (notes/failures.md 14). |
| lvs | **fails, tool**: "in the schematic, XISO uses isolbox, which is neither a defined subcircuit nor a device of the kit". signoff routes a cell with isolbox to the kit's KLayout deck, but its schematic reader has no device kind for isolbox, so the check stops before any comparison. Adding the kit's diodes.lib to `spice.include` changes nothing (the simulation header already includes it through cornerDIO.lib). |
| pex | **passes** with `extracted = build/pex/hsw_iso.spice`: 8.317 fF of wiring, 0 resistors; signoff's netgen matches the project's netlist to the schematic uniquely (10 devices, 7 nets, the isolbox as a 3-pin class) and finds at least half of Magic's capacitance in it (it is Magic's). |

Magic's own view of the cell (the same layout against a scratch schematic without the isolbox,
`signoff run --only lvs` passes with Magic and netgen; `signoff extract` writes it): the four
fingers of MS as four devices w 2 um with **bulk W**, the driver's bulk GND, no isolbox, and
8.25 fF of wiring (8.32 fF after the via pads were lengthened), 19 capacitors. The largest: G-W
1.35 fF (gate bar and strap over the well), W-NI 1.20, NI-GND 1.06 (the ring's Metal1), X-W 0.84,
X-Y 0.60, G-GND 0.54 (the G wire to the driver). Magic's tech gives wells no junction
capacitance, so the isolbox's own diodes add to it without counting twice.

The kit's KLayout LVS deck, run by hand (`run_lvs.py`, to see what signoff's LVS will meet once
its reader takes isolbox): with the schematic in the deck's CDL form (`M` and `D` prefixes) every
device (MS on W, MD, the isolbox) and every net pairs, but the deck reports a missing top-level
port, NI: it connects nBuLay to nothing but the isolbox terminal, and the ring's n+ under
Recog.diode is not an ntap, so the isolation net it finds (`$2`) never reaches the ring's Metal1
and its label. With `--ignore_top_ports_mismatch` it passes. Neither the kit deck nor netgen
compares the isolbox's size: the schematic's l and w are kept by hand from the script's print,
and the project's extraction carries the drawn size into simulation.

Simulation of the project's extraction (scratch deck, `signoff sim dev/hsw_iso.toml ron`): X at
2 VIN, gate at X + VIN, well on X, NI at 2 VIN + 0.2 V, 10 uA through the switch: **R_on 358 ohm
at tt, 415 at ss_1v40_0c, 356 at ff_1v65_70c** (schematic 358 at tt), 13-16 pA into NI (the
isolbox junctions). The netlist runs in ngspice with the kit's models as signoff includes them.
In a transient (G held at 3 VIN through 1 MOhm, EN steps up, the 1 um driver discharges the gate)
G falls from 90 % to 10 % in **542 ps on the extraction against 483 ps on the schematic** at tt:
the 2.8 fF of wiring on G (1.35 fF of it to the well) over a gate of about 20 fF.

The scratch configuration, for repeating the above (dev/ is not committed):

```toml
include = "dev/hsw_iso.limits.toml"   # kind analog, kit ihp-sg13g2, the core's three corners
[library]
cells = ["hsw_iso"]
schematic = "layout/{cell}.spice"
layout = "build/gds/{cell}.gds"
[spice]
options = "method=gear reltol=1e-4"
init = ["set num_threads=1"]
[[cell]]
name = "hsw_iso"
parasitics = "c"
extracted = "build/pex/hsw_iso.spice"
[[bench]]
name = "ron"                          # op: R_on at the h levels, current into NI
deck = "dev/hsw_iso_ron.sp"
[[bench]]
name = "off"                          # tran: gate fall through the driver
deck = "dev/hsw_iso_off.sp"
```

## Sizing the core: the h floor unit

`layout/bsw_h_floor.py` draws one h switch's power NMOS in its well (8 um, as above) with its Cb
as a placeholder `cmim` PCell, 30.5 x 30.5 um (1.40 pF: the first cut's 3.75 pF scaled to a 3x
narrower gate, +10 % for extraction, review CR5), unwired: **43.2 x 31.7 um = 1369 um²**, of it
the well 10.5 x 10.0 um and the MIM with its Metal5 rim 31.7 x 31.7 um. DRC 0 errors.

Estimate of the core from it (first-cut sizes for g, l, in; r 1.8x narrower in its well; Cb side
+1.2 um of Metal5 rim; drivers ~150 um² a switch):

| class | n | power NMOS | its footprint | Cb side (um) | Cb footprint | unit |
|---|---|---|---|---|---|---|
| g | 3 | 22 um, substrate | ~55 um² | 24 | 635 um² | ~840 um² |
| l | 2 | 50 um, substrate | ~120 um² | 35 | 1310 um² | ~1580 um² |
| in | 2 | 66 um, substrate | ~150 um² | 42 | 1870 um² | ~2170 um² |
| r | 3 | ~26 um, own well | ~140 um² | 41 | 1780 um² | ~2070 um² |
| h | 3 | 8 um, own well | 105 um² | 30.5 | 1005 um² | 1369 + 150 um² |

Sum ≈ 2500 + 3160 + 4340 + 6200 + 4560 ≈ **20,800 um²**, 0.021 mm², MIM 15,500 um² (23 pF). With
half as much again for wiring and spacing, about 0.031 mm², inside the 0.05 mm² budget. MIM over
the switches would save most of the device area again; not assumed here.

## The core (`layout/core.py`)

![core layout](core_layout.png)

*`core` (layout/core.py, from build/gds/core.gds by layout/snapshot.py at 300 x 1200 pixels): the
13 switches in one column, bottom to top G1 G2 G3, R1 R2 R3, INA INB, LA LB, H1 H2 H3; the Metal4
trunks of the core nets on the left; each latch at its cell's right end under its kick
capacitor (the probe labels C_, D_ of the kicked nodes).*

One KLayout cell a class (`bsw_g`, `bsw_r`, `bsw_in`, `bsw_l`, `bsw_h`), each drawn from a device
table that repeats the switch schematic (cells/bsw.spice) device for device (w, l, ng; cap_cmim
w x l), so a resize is one entry. A class cell has three bands: the NMOS row (on the substrate
among p+ ties, or in the kit's isolbox with a p+ tie ring), a channel of Metal3 rails (one a net,
starting at the NMOS row's Activ edge: the rails are Metal3, the NMOS row's lines Metal2), and the
PMOS row (one NWell a bulk net, each with its n+ tie). Every source/drain strip and every gate (a
contacted poly bar on the channel side) reaches its rail on its own line: the NMOS row on Metal2,
the PMOS row on Metal4 from a Via2/Via3 stack, so the two rows never meet; the script checks that
no two lines of different nets on one metal come within 0.24 um. Cb lies over the bands: its
Metal5 plate reaches its rail by a via stack under it, its TopMetal1 plate by a stub, a TopVia1
and a via stack beside it. The class's ports are rails that end at its left edge; in the core
each meets its net's Metal4 trunk with a Via3, and the enables run on Metal3 to the core's left
edge. The three h cells (and the three r) are the same cell, in the same orientation, with the
same trunks beside them. The h gate nets carry the labels G_H1, G_H2, G_H3 (Metal3), which the
drive bench probes; the kicked nodes, S and e carry probe labels too (C_R1, D_R1, S_LA, E_H2, ...).

**The latch.** The switch schematic's buffered latch lets the kicked nodes (c in r, l, in, h; d
in r) join only the latch devices and the kick capacitor, and the drawing keeps them short:

- the latch NMOS sit at the right end of the NMOS row (r: in the isolbox on X, after the power
  NMOS; h: at the end of the isolbox on CB), the latch PMOS in an NWell of their own on CT
  straight above them, ordered so that each kicked net's strips and gates lie side by side;
- that NWell sits just over the first rails of the channel (the latch's: r E ENB C CT D ENA; l,
  in EN CB ENB C CT S; h ENB C CT S), 0.62 um from the isolbox's NWell ring under it (the same
  net CT, NW.b), not over the whole channel; the script stops if any other rail reaches it below
  its pads;
- a latch NMOS's strip on its well's net (X in r, CB in h) rises to the well's p+ tie ring, so
  that rail does not reach the latch;
- the kick capacitor's top-plate via stack stands on the latch's own riser of the kicked net
  (h, l, in: between MPc's c strip and MPs's gate; r: c between MPc and MPd, d right of MPd), where
  the riser leaves out its own Via3; the Metal5 plate on ENB (ENA) by a via stack under it;
- in r the e inverter (gate d) continues the gate bar of MNc and of MPc, so one riser serves
  both;
- the local inverters (EN -> ENB, and in r ENB -> ENA) stand beside the latch, so that the
  kick's drive nodes ENB and ENA are short too.

What each class holds, as the switch schematic has it now:

- g: the power NMOS and its driver on the substrate, Cb 21 x 21 um from CT to GND.
- r: one isolbox on X (isolation on CT) with the power NMOS, MNoff (3 um), the PRE stack and the
  latch NMOS MNe, MNc, MNd; MPct and MPpass in an NWell on CT, the latch PMOS MPe, MPc, MPd in the
  latch's; the two local inverters (MPi 1.2/MNi 0.4 um: EN -> ENB, MPa 0.6/MNa 0.8 um: ENB -> ENA)
  on the substrate and in an NWell on VIN right of the latch, reached by EN, VIN and GND on rails
  that pass over the latch's NWell; Cb 68 x 68 um (CT to X) and the two kick capacitors, 5 x 5 um
  each (c to ENB over the latch, d to ENA beside it).
- in, l: the substrate NMOS in one row (the e inverter's MNe by the PRE stack; MNk 1 um and the
  local inverters' NMOS next to the latch MNc, MNs, MNc0, which have a tie of their own); MPct,
  MPpass, MPe, MPk in the NWell on CT, the local inverters' PMOS in an NWell on VIN beside the
  latch's (MPc, MPs); in's bottom-plate inverter MPcb/MNcb gated by ENBD; Cb 38 x 38 um (in),
  33 x 33 um (l), kick 3.5 x 3.5 um over the latch.
- h: one isolbox on W (isolation on Y) with the power NMOS, the well selector MW1, MW2, MWt and
  MWt2, MNoff and the PRE stack; a second isolbox on CB (isolation on CT) with MNe, the
  bottom-plate pair MNbm1/MNbm2 and the latch NMOS MNc, MNs; the NWells on G, CT (MPct, MPpass,
  MPe), VIN (the local inverters, beside the latch) and the latch's (MPc, MPs); Cb 40 x 40 um,
  kick 4 x 4 um over the latch.

Size (commit 4a89a13, before r's Cb grew to 68 um and its kicks to 5 um: 121.5 x 596.4 um, 72,445 um² in
the script's outline since): 119.5 x 590.4 um in the script's outline; **68,923 um² as signoff measures it
(core.area_um2), 0.069 mm²**, 38 % over the 0.05 mm² budget (architecture §3). Class cells: g
26.9 x 22.8, r 98.9 x 67.8, in 56.6 x 39.8, l 54.1 x 34.8, h 65.8 x 41.8 um; r sets the column's
width (Cb 66 um, then its latch, two kick capacitors and local inverters beside it). Against the
previous drawing (48,927 um², Cb 52 um in r and 32 um in h) the larger Cb of r and h add about
13,000 um² of column (the MIM plates alone, with their Metal5 rims, are now 25,500 um²), and the
r latch and inverters beside Cb widen the column by 24 um. The column leaves 30-90 um beside the
g, l, in and h cells empty; a second column would take most of the excess back (open). Drawn
isolbox sizes: r l=30.13u w=11.21u; h well l=25.57u w=10.21u; h CB well l=21.64u w=9.21u. The
schematic's XISO carry w=14u l=6u (r), w=10u l=8u (h), w=6u l=5u (h, CB); neither netgen nor the
kit deck compares them, and the project's extraction carries the drawn size into simulation.

What signoff did on the extracted layout of this drawing (signoff 1.6c; build/gds/core.gds from
`make layout`, build/pex/core.spice from `make pex`, commit 4a89a13):

| check | run | result |
|---|---|---|
| drc | `signoff run signoff/core.toml --only drc` | **0 errors**, the kit's KLayout deck (8 s; density and antenna rules not run) |
| lvs | `signoff run signoff/core.toml --only lvs` | **fails before comparing**: "the schematic holds ideal elements, which can't be drawn: XG1/XWG, XG1/XWCT, XG1/XWENB, XG2/XWG, XG2/XWCT and 152 more" (the 157 cparasitic wire loads of the switch and core schematics; Design failures, row 25); past them it stops at the isolbox (tool, pending row layout_isolbox_lvs) |
| pex | `signoff run signoff/core.toml --only pex` | **passes**: the project's extraction (9 isolbox restored) matches the schematic uniquely in netgen, 286 devices and 132 nets; 2751 fF of wiring capacitance (core.wiring_fF, Magic's, couplings included), 0 resistors |
| faults | `signoff run signoff/core.toml --only faults` | tgo_per_device (the ThickGateOx runs left out) is caught by drc (TGO.e, 100 places) |

### The kicked nets on the extracted core

Wiring capacitance of each latch net in build/pex/core.spice of commit 4a89a13 (the sum of
Magic's C lines that name the net, couplings included; the three r and three h, and the two l
and two in, are alike), and the part of it to the kick capacitor's own Metal5 plate (ENB, ENA:
in parallel with the kick, it helps it):

| class | kicked net | wiring | of it to the kick's plate | S | e | ENB (ENA) |
|---|---|---|---|---|---|---|
| h | c | **4.37 fF** | 0.51 | 40.1 | 17.7 | 8.8 |
| l | c | **4.71 fF** | 0.38 | 33.7 | 10.6 | 10.2 |
| in | c | **4.75 fF** | 0.38 | 32.6 | 11.2 | 10.8 |
| r | c | **5.31 fF** | 0.77 | - | 10.1 | 9.4 |
| r | d | **7.40 fF** | 0.50 | - | - | (5.1) |

The schematic gives c and d 5 fF each, S and e 5 fF to GND and 15 fF to CT, ENB 1 fF and its
plate 0.55 fF. c of h, l and in meets the 5 fF aim; c and d of r do not (below the 8 fF at which
the switch schematic still switches; Design failures, row 41). S of h, l and in (32.6-40.1 fF)
carries more than the schematic's 20 fF: S runs to the refill, park and bottom-plate devices and
over the CB well. EN of r carries 28.8 fF (its rail crosses the cell to the local inverters; 9.9
fF before), the other enables 11.8-24.9 fF, on top of the 15 fF that the macro's schematic puts
on each enable.

The previous drawing put 23-30 fF on every kicked net; the first drawing of this driver (each
latch at its cell's end, its PMOS NWell over the whole channel) 6.3-8.1 fF on c and 10.8 fF on r's
d (Design failures, row 39).

### Gate drive of the h switches on the extracted core

`signoff sim signoff/core.toml drive --corner CORNER` (the whole macro with the extracted core,
rated loads, 7 us; 13-20 min a run), from the extracted layout:

| drawing | corner | vgs_h_ratio | least Vgs (h1, h2, h3) | VIN | VOUT_H, mean over 6-7 us |
|---|---|---|---|---|---|
| f0547e8 (the product's) | tt | **0.915** (met, >= 0.90) | 1.416, 1.420, 1.424 V | 1.547 V | 2.85 V (1.844 VIN) |
| f0547e8 (the product's) | ss_1v40_0c | no figure (the bench now stops: VOUT_H below 1.5 VIN); 0.922 before that check | 1.289, 1.279, 1.284 V | 1.388 V | 0.70 V |
| f0547e8 (the product's) | ff_1v65_70c | **0.921** (met) | 1.517, 1.521, 1.526 V | 1.647 V | 3.04 V (1.845 VIN) |
| f0547e8 with h's MNs 0.6 um | ss_1v40_0c | 0.025: no h latch turns on | 0.247, 0.126, 0.035 V | 1.388 V | - |
| f0547e8 with h's kick 5 x 5 um and MNs 0.6 um | ss_1v40_0c | 0.768 (missed) | 1.069, 1.142, 1.173 V | 1.391 V | - |
| 4a89a13 | tt | **0.916** (met, >= 0.90) | 1.418, 1.418, 1.423 V | 1.547 V | 2.86 V |
| 4a89a13 | ss_1v40_0c | 0.913 (met, but see below) | 1.286, 1.264, 1.284 V | 1.385 V | 0.75 V |
| 4a89a13 | ff_1v65_70c | **0.921** (met) | 1.517, 1.519, 1.516 V | 1.647 V | 3.09 V |
| 299eec7 | tt | 0.919 | 1.417, 1.424, 1.439 V | 1.543 V | 2.52 V (still rising) |
| 299eec7 | ss_1v40_0c | 0.938 (met, but see below) | 1.295, 1.305, 1.300 V | 1.381 V | 0.74 V |
| 299eec7 | ff_1v65_70c | **0.920** (met) | 1.517, 1.517, 1.515 V | 1.647 V | 3.06 V |
| 35828b0 | tt | 0.886 (missed) | 1.365, 1.377, 1.364 V | 1.539 V | 1.55 V |

f0547e8 is 4a89a13 with the switch schematic's later sizes (MNs 1 um in l and in, MPe 1 um,
h's gate park MNoff into Y; scratch copies of that commit for the two variants). 299eec7 is the drawing before the local inverters moved beside the latches (ENB and ENA 13-18
fF), 35828b0 the first one (kicked nets 6.3-10.8 fF). The same bench on the schematic core (a
scratch configuration, the probes renamed to the schematic's hierarchy, not committed): **0.960**
at tt (least Vgs 1.486 V), VOUT_H 2.97 V by 3 us.

**The macro does not run at ss_1v40_0c with the drawn core**: VOUT_H stays at 0.7-1.2 V, below
VIN, and the row's figure there measures the gate against VOUT_H, the lower terminal, so it
reads met while the converter fails. A run with the latch nodes probed (scratch deck, 4 us at
ss_1v40_0c, commit 4a89a13) shows the l switch's latch not holding its off state: after the
turn-off kick c rises to 1.58 V and falls back to CB within 25 ns, so LA conducts out of its
window (Design failures, row 42). At tt VOUT_H settles at 2.86 V (1.85 VIN) against 2.97 V on the
schematic, and at ff_1v65_70c at 3.09 V. With the product's drawing (f0547e8) the l latch's
wider MNs (1 um) does not mend it: VOUT_H 0.70 V at ss_1v40_0c, and 1.844 / 1.845 VIN at tt / ff,
under the vout_h row's 1.85. The drive bench now gives no figure while VOUT_H stays under 1.5
VIN, so the row no longer reads met on a collapsed converter.

## Problems met

Each is a numbered row of Design failures (13-16 for the flow's proof, 23-25, 27-31 and 39-42
for the core); the signoff and kit items are reported, not worked round:

- signoff's LVS stops on any schematic with isolbox (tool), and before that on the schematic's
  cparasitic wire loads.
- The kit's KLayout LVS deck cannot put the isolbox's NWell terminal on a labelled net, so a
  port on the isolation (NI) is reported missing; this will meet the core's LVS once the first is
  mended.
- Metal2 minimum area (M2.d) at the switch's via pads where no wire lengthens them: the pads are
  0.5 um long now.
- The extraction script put an unlabelled substrate under two names (`sub!`, `sub`); it now
  takes ext2spice's.
- The kicked nets: 23-30 fF in the previous drawing, 6-11 fF in this driver's first; now 4.4-5.3
  fF on c and 7.4 fF on r's d (rows 31, 39, 41).
- Kit DRC on the kick stacks standing on the latch's risers (V3.b, M3.b, TM1.b; row 40).
- The macro fails at ss_1v40_0c with the drawn core, and gate_drive_h does not show it (row 42).
- The drive bench ran once without the controller (its d_cosim library not built): ngspice went
  on, and the macro's own runner does not stop on it; drive.py now does.
