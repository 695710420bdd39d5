precharge bench: cold start and hold with the real flying caps, and the running stress case
* Two instances, each on its own VIN source (from {vdd} through 20 ohm) so that each current is
* its own.
* XPC, cold start and hold: C1/C2/C3 = 16/64/64 pF as single kit cap_cmim (1.5 fF/um2: 103.3 um
* and 206.6 um squares), each Metal5 (MINUS, B side) plate with the kit's extraction figures to
* substrate (7.136 aF/um2, 27.5 aF/um). Every cap empty at t = 0; VIN ramps 0 -> {vdd} in
* 100 ns and PRE (a lvlshift output, ~1 kohm) follows it: PRE = 1 from the start.
*   t_c3_90_us: from t = 0 until V(T3,B3) reaches 0.9*VIN.
*   v_c3_hold_v, v_c1_hold_v, v_c2_hold_v: each cap's voltage at 10 us. T1 and B2 stay apart,
*   as in the ring in power-down (R2 off): C1 and C2 then charge only through the B2 plate
*   parasitic, so V(T2,B1) = VIN says nothing about them.
*   i_hold_na: mean current from XPC's VIN over 8..10 us, all settled (the rest of the ring,
*   switches off, is not here).
* XRUN, running stress (DR3): PRE = 0, T3 and T2 forced to 2*VIN, B1 to 1.5*VIN, B3 to VIN,
* T1 = B2 to 0.5*VIN, each through 100 ohm, ramped with VIN.
*   i_run_t3_na, i_run_t2_na: mean current drawn from the T3 and T2 sources over 8..10 us.
*   i_run_vin_na: the same, out of XRUN's VIN pin (negative: into VIN).
.include ../cells/precharge.spice
.param vdd=1.55

* ---- cold start and hold ----
VVIN1 vs1 0 PWL(0 0 100n {vdd})
RVIN1 vs1 VIN1 20
VPRE1 ps1 0 PWL(0 0 100n {vdd})
RPRE1 ps1 PRE1 1k
XPC PRE1 VIN1 0 B1 T1 B2 T2 B3 T3 precharge
XC1 T1 B1 cap_cmim w=103.3u l=103.3u
XC1P B1 0 cparasitic c=87.5f
XC2 T2 B2 cap_cmim w=206.6u l=206.6u
XC2P B2 0 cparasitic c=327f
XC3 T3 B3 cap_cmim w=206.6u l=206.6u
XC3P B3 0 cparasitic c=327f

* ---- running stress ----
VVIN2 vs2 0 PWL(0 0 100n {vdd})
RVIN2 vs2 VIN2 20
VPRE2 PRE2 0 0
VT3 t3s 0 PWL(0 0 100n {2*vdd})
RT3 t3s RT3 100
VT2 t2s 0 PWL(0 0 100n {2*vdd})
RT2 t2s RT2 100
VB1 b1s 0 PWL(0 0 100n {1.5*vdd})
RB1 b1s RB1 100
VB3 b3s 0 PWL(0 0 100n {vdd})
RB3 b3s RB3 100
VM1 m1s 0 PWL(0 0 100n {0.5*vdd})
RM1 m1s RM1 100
XRUN PRE2 VIN2 0 RB1 RM1 RM1 RT2 RB3 RT3 precharge

* differential probes of the cap voltages
EC3 c3 0 T3 B3 1
EC1 c1 0 T1 B1 1
EC2 c2 0 T2 B2 1
.meas tran t_c3_s WHEN v(c3)={0.9*vdd} RISE=1
.meas tran t_c3_90_us PARAM='t_c3_s*1e6'
.meas tran ih AVG i(VVIN1) FROM=8u TO=10u
.meas tran i_hold_na PARAM='-ih*1e9'
.meas tran v_c3_hold_v FIND v(c3) AT=10u
.meas tran v_c1_hold_v FIND v(c1) AT=10u
.meas tran v_c2_hold_v FIND v(c2) AT=10u
.meas tran it3 AVG i(VT3) FROM=8u TO=10u
.meas tran it2 AVG i(VT2) FROM=8u TO=10u
.meas tran iv2 AVG i(VVIN2) FROM=8u TO=10u
.meas tran i_run_t3_na PARAM='-it3*1e9'
.meas tran i_run_t2_na PARAM='-it2*1e9'
.meas tran i_run_vin_na PARAM='-iv2*1e9'

.save v(c3) v(c1) v(c2) v(T3) v(B3) v(T2) v(B1) v(T1) i(VVIN1) i(VT3) i(VT2) i(VVIN2) v(xpc.g3) v(xpc.m3) v(xrun.g3) v(xrun.m3)
.tran 2n 10u
.end
