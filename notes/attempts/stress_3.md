# stress_vds, attempt 2

Rows stress_vds, stress_vgd and stress_bulk and their wake rows, stress benches at ff_1v65_70c,
schematic, on attempt 1 (ground switches on in the refresh).

After attempt 1 the wake read 3.385 V: R1 in the first PHI1, B1 at -0.35 V, since C1 entered that
phase charged to ~2/3 VIN (the precharge's share) against an empty VOUT_L.

Change: the refresh is four cycles. In the last one R2 turns on too (a flop, join, one cycle
before run; R2's pin is ~(join & ~(run & phi[1]))). With G1 and G2 on, R2 joins T1 to B2 at GND
and empties C1 (C1's 24 pJ, once a wake). The first PHI1 then charges C1 from T1, through R2 from
the C2 chain: current leaves B1 into G1, so B1 goes up (+0.11 V), not down. The wake is 83 ns
longer.

After: the wake's first phases no longer set the figure. stress_wake_vds reads 3.256 V (met):
R1's steady-state 2 VIN at 7.8 us. Over the refresh's last cycle B1 dips to -0.24 V while C1
empties through G1, but T3 then sits at VIN. Over the cold start: stress_vds 3.256 V (met), the same steady-state
figure at 5.97 us.

Other benches at ss_1v40_0c: the function bench keeps its outputs (VOUT_H 1.902, VOUT_L 0.4596
of VIN) and its start-up (3.34 us). Its ok reads 0, because its post-processor takes the first
rising edge of a G enable as the start of RUN: the ground switches now rise in the refresh, so it
finds the phases out of order and an overlap there. The checks need to start at ready, as the
nonoverlap bench's do. The logic bench's wake_off figure (not a row) reads 0 for the same reason;
its rows (reset, power-down, phases) are met, with refresh_cycles 4.
