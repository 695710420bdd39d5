# stress_vds, attempt 1

Rows stress_vds, stress_vgd and stress_bulk, with their wake rows (the worst |Vds|, |Vgd| and bulk
pair of any hv device, 3.3 V; architecture section 6), stress and stress_wake benches at
ff_1v65_70c, schematic.

Before: R1's power NMOS at 3.470 V (cold start, 1.56 us) and 3.562 V (wake, 3.90 us), open across
T3-B1 in the first PHI1: T3 near 2 VIN (3.05-3.12 V) and B1 kicked to -0.42 V.

Cause found in the waveforms: R2's gate rose only to its X (B2 at 1.12 V) in that PHI1, because its
Cb held 0.38 V. In the precharge B2 sits at the C1+C2 string's midpoint, ~2/3 VIN, and the r
class's refill PMOS (gate on G = X) sees only ~0.5 V there; the refresh, every enable off, left B2
where it was. With R2 open, La drew the empty VOUT_L's inrush from T1 through C1 alone, and G1
(139 ohm at ff, bsw bench) let B1 fall.

Change: the controller turns the ground switches G1-G3 on through the three refresh cycles
(every B node at GND, so R2's Cb charges: CT 1.59 V over B2 = 0 at the end of the refresh at ff).

After: R1 3.271 V over the cold start (B1 -0.33 V, T3 2.95 V), 3.385 V over the wake (B1 -0.35 V,
T3 3.04 V). The cold row is met; the wake row is not. With R2 conducting, C1 still carries most
of La's inrush into the empty VOUT_L.
