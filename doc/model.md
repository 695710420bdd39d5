# pitsplit model — notes

The converter model (`model/pitsplit_model.py`) and the bench that feeds it (`benches/model.py`,
bench `model`) are described in the datasheet, section 5.1. These notes record what the model
was used for.

## 1. Ring sizing

The flying capacitors were sized with the model at ss_1v40_0c, the headroom corner (least
flying capacitance, cap bcs). `scripts/size_ring.py` takes a model bench's parameters at that
corner (`model_params.json`), moves the arrays of 8.0 pF instances (73 × 73 µm cap_cmim, each
with its 46.1 fF Metal5 plate on its B node), keeps the instances freed as VOUT_L decoupling,
and ranks the arrays by the model's efficiency at the rated resistor loads among those that
leave at least 10 mV above both output rows (`vout_h` ≥ 1.85·VIN, `vout_l` ≥ 0.44·VIN). Each
output is moved by the model's own error against the transistor run of the same bench run, so
the margins are the transistors' as the model moves them.

The run below is on the model bench of the schematic with C1/C2/C3 = 24/64/64 pF and 48 pF of
decoupling (`signoff sim signoff/pitsplit.toml model --corner ss_1v40_0c`, the step before the
adopted ring; 25 instances in all, the MIM area of the first ring):

| C1/C2/C3 pF | decoupling pF | efficiency % (model) | VOUT_H margin mV | VOUT_L margin mV | VOUT_L ripple mV (model) |
|---|---|---|---|---|---|
| 16/56/80 | 48 | 65.46 | 53.1 | 14.8 | 43.6 |
| 16/56/72 | 56 | 65.47 | 47.0 | 15.0 | 41.5 |
| 16/56/64 | 64 | 65.44 | 39.3 | 15.3 | 39.7 |
| 16/64/80 | 40 | 65.40 | 54.1 | 18.4 | 45.2 |
| 16/64/72 | 48 | 65.41 | 48.1 | 18.7 | 43.0 |
| **16/64/64** | **56** | **65.39** | **40.5** | **18.9** | **41.0** |
| 24/64/64 (that run; transistors) | 48 | 65.20 (61.64) | 42.3 | 20.2 | 42.8 (43.6) |

Adopted: 16/64/64 pF with 56 pF on VOUT_L (`cells/ring.spice`). The transistor run of the model
bench on it at ss_1v40_0c (schematic, commit 9f9145d) leaves 39.0 mV above the `vout_h` limit,
19.2 mV above `vout_l`, and 41.8 mV of VOUT_L ripple, as the table foretold. The first five rows gain under
0.1 point over it and leave VOUT_L 3–4 mV less; the C1 + C2 and C3 plates swing 1.75, 1.75 and
0.75·VIN² a cycle (architecture, section 7), so C1 and C2 are where capacitance costs most. The
first ring, 40/80/80 pF with no decoupling, read 64.28 % in the model and 60.81 % in the
transistors there, with 61.3 and 22.7 mV of margin and 60.1 mV of VOUT_L ripple (the same bench on
the schematic, commit b91c029).

The efficiency row then bound only at ff_1v65_70c, so the arrays were ranked again by the
model at each corner, on the model bench parameters of the CI run of 8f34d13 (16/64/64, 56 pF),
the margins still taken at ss_1v40_0c:

| C1/C2/C3 pF | decoupling pF | efficiency % ss / tt / ff (model) | VOUT_H margin mV (ss) | VOUT_L margin mV (ss) | VOUT_L ripple mV ss / tt / ff (model) |
|---|---|---|---|---|---|
| 16/64/64 | 56 | 67.17 / 64.68 / 61.63 | 49.9 | 18.3 | 41.6 / 41.1 / 39.4 |
| 16/56/64 | 64 | 67.25 / 64.82 / 61.81 | 48.7 | 14.5 | 40.3 / 39.7 / 38.1 |
| **16/56/56** | **72** | **67.21 / 64.81 / 61.84** | **39.1** | **14.8** | **38.6 / 38.0 / 36.3** |
| 16/64/56 | 64 | 67.14 / 64.69 / 61.66 | 40.5 | 18.5 | 39.8 / 39.2 / 37.5 |
| 16/48/64 | 72 | 67.24 / 64.88 / 61.93 | 46.8 | 9.5 | 39.1 / 38.5 / 36.9 |

Tried and not adopted: 16/56/56 pF with 72 pF on VOUT_L, the best at ff_1v65_70c among the
arrays that keep 10 mV on both outputs at ss_1v40_0c (16/48/64 leaves 9.5 mV on VOUT_L). Each
8.0 pF instance off a B node saves its 46.1 fF plate, about 0.5 µW at ff_1v65_70c. The loaded
bench read 60.14 % at ff_1v65_70c and 65.02 % at ss_1v40_0c with it, but at tt every run of the
whole macro stopped with 'timestep too small' on H2's gate (CI run on a clean clone of a167c66;
design failures, row 87). The ring stays 16/64/64 pF with 56 pF.

All MIM stays within the kit's recommended total (MIM.gR, 174,800 µm²): the 25 instances of
73 × 73 µm take 133,225 µm², the same as the first ring's, and the switches' bootstrap and kick
capacitors the rest.
