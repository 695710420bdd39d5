* ---------------------------------------------------------------------------
* pcentry bench: precharge pulled on with the ring frozen
* ---------------------------------------------------------------------------
* Entering power-down from RUN with nothing ordered (architecture section 5; design review
* DC5): three precharge instances, each with its six ring nodes held by stiff sources at one
* phase's levels (x VIN, architecture section 2), so that no node falls as PRE pulls; VIN from
* {vdd} through 20 ohm, the ring's levels ramped with it in 100 ns; PRE rises at 300 ns (2 ns).
*   Φ1: B1 0,   T1 0.5, B2 0.5, T2 1,   B3 1,   T3 2
*   Φ2: B1 1.5, T1 2,   B2 0,   T2 0.5, B3 0.5, T3 1.5
*   Φ3: B1 1,   T1 1.5, B2 1.5, T2 2,   B3 0,   T3 1
* Figures, over |Vgs|, |Vgd| and |Vgb| of the three PMOS that PRE turns on (MPT3, MPT2, MPJ) in
* the three phases:
*   run_max_v    the largest before PRE (250-299 ns): the running levels, as the cold stress
*                bench sees them (MPJ's gate on its well at 2 VIN over B2 = 0 in Φ2)
*   gate_max_v   the largest once PRE is on (302 ns to the end)
*   entry_max_v  the largest once PRE is on of the pairs that PRE raises by more than 10 mV:
*                what the entry adds (design review DC5)
.include cells/precharge.spice
VVIN vin_s 0 PWL(0 0 100n {vdd})
RVIN vin_s VIN 20
VPRE PRE 0 PWL(0 0 300n 0 302n {vdd})
* Φ1
VB1_1 B1_1 0 PWL(0 0 100n 0)
VT1_1 T1_1 0 PWL(0 0 100n {0.5*vdd})
VB2_1 B2_1 0 PWL(0 0 100n {0.5*vdd})
VT2_1 T2_1 0 PWL(0 0 100n {vdd})
VB3_1 B3_1 0 PWL(0 0 100n {vdd})
VT3_1 T3_1 0 PWL(0 0 100n {2*vdd})
XP1 PRE VIN 0 B1_1 T1_1 B2_1 T2_1 B3_1 T3_1 precharge
* Φ2
VB1_2 B1_2 0 PWL(0 0 100n {1.5*vdd})
VT1_2 T1_2 0 PWL(0 0 100n {2*vdd})
VB2_2 B2_2 0 PWL(0 0 100n 0)
VT2_2 T2_2 0 PWL(0 0 100n {0.5*vdd})
VB3_2 B3_2 0 PWL(0 0 100n {0.5*vdd})
VT3_2 T3_2 0 PWL(0 0 100n {1.5*vdd})
XP2 PRE VIN 0 B1_2 T1_2 B2_2 T2_2 B3_2 T3_2 precharge
* Φ3
VB1_3 B1_3 0 PWL(0 0 100n {vdd})
VT1_3 T1_3 0 PWL(0 0 100n {1.5*vdd})
VB2_3 B2_3 0 PWL(0 0 100n {1.5*vdd})
VT2_3 T2_3 0 PWL(0 0 100n {2*vdd})
VB3_3 B3_3 0 PWL(0 0 100n 0)
VT3_3 T3_3 0 PWL(0 0 100n {vdd})
XP3 PRE VIN 0 B1_3 T1_3 B2_3 T2_3 B3_3 T3_3 precharge
.meas tran b_gs_t3_1 MAX par('abs(v(xp1.g3)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t3_1 MAX par('abs(v(xp1.g3)-v(VIN))') FROM=302n
.meas tran e_gs_t3_1 PARAM='a_gs_t3_1 > b_gs_t3_1 + 0.01 ? a_gs_t3_1 : 0'
.meas tran b_gd_t3_1 MAX par('abs(v(xp1.g3)-v(T3_1))') FROM=250n TO=299n
.meas tran a_gd_t3_1 MAX par('abs(v(xp1.g3)-v(T3_1))') FROM=302n
.meas tran e_gd_t3_1 PARAM='a_gd_t3_1 > b_gd_t3_1 + 0.01 ? a_gd_t3_1 : 0'
.meas tran b_gb_t3_1 MAX par('abs(v(xp1.g3)-v(xp1.m3))') FROM=250n TO=299n
.meas tran a_gb_t3_1 MAX par('abs(v(xp1.g3)-v(xp1.m3))') FROM=302n
.meas tran e_gb_t3_1 PARAM='a_gb_t3_1 > b_gb_t3_1 + 0.01 ? a_gb_t3_1 : 0'
.meas tran b_gs_t2_1 MAX par('abs(v(xp1.g2)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t2_1 MAX par('abs(v(xp1.g2)-v(VIN))') FROM=302n
.meas tran e_gs_t2_1 PARAM='a_gs_t2_1 > b_gs_t2_1 + 0.01 ? a_gs_t2_1 : 0'
.meas tran b_gd_t2_1 MAX par('abs(v(xp1.g2)-v(T2_1))') FROM=250n TO=299n
.meas tran a_gd_t2_1 MAX par('abs(v(xp1.g2)-v(T2_1))') FROM=302n
.meas tran e_gd_t2_1 PARAM='a_gd_t2_1 > b_gd_t2_1 + 0.01 ? a_gd_t2_1 : 0'
.meas tran b_gb_t2_1 MAX par('abs(v(xp1.g2)-v(xp1.m2))') FROM=250n TO=299n
.meas tran a_gb_t2_1 MAX par('abs(v(xp1.g2)-v(xp1.m2))') FROM=302n
.meas tran e_gb_t2_1 PARAM='a_gb_t2_1 > b_gb_t2_1 + 0.01 ? a_gb_t2_1 : 0'
.meas tran b_gs_j_1 MAX par('abs(v(xp1.gj)-v(T1_1))') FROM=250n TO=299n
.meas tran a_gs_j_1 MAX par('abs(v(xp1.gj)-v(T1_1))') FROM=302n
.meas tran e_gs_j_1 PARAM='a_gs_j_1 > b_gs_j_1 + 0.01 ? a_gs_j_1 : 0'
.meas tran b_gd_j_1 MAX par('abs(v(xp1.gj)-v(B2_1))') FROM=250n TO=299n
.meas tran a_gd_j_1 MAX par('abs(v(xp1.gj)-v(B2_1))') FROM=302n
.meas tran e_gd_j_1 PARAM='a_gd_j_1 > b_gd_j_1 + 0.01 ? a_gd_j_1 : 0'
.meas tran b_gb_j_1 MAX par('abs(v(xp1.gj)-v(xp1.mj))') FROM=250n TO=299n
.meas tran a_gb_j_1 MAX par('abs(v(xp1.gj)-v(xp1.mj))') FROM=302n
.meas tran e_gb_j_1 PARAM='a_gb_j_1 > b_gb_j_1 + 0.01 ? a_gb_j_1 : 0'
.meas tran b_gs_t3_2 MAX par('abs(v(xp2.g3)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t3_2 MAX par('abs(v(xp2.g3)-v(VIN))') FROM=302n
.meas tran e_gs_t3_2 PARAM='a_gs_t3_2 > b_gs_t3_2 + 0.01 ? a_gs_t3_2 : 0'
.meas tran b_gd_t3_2 MAX par('abs(v(xp2.g3)-v(T3_2))') FROM=250n TO=299n
.meas tran a_gd_t3_2 MAX par('abs(v(xp2.g3)-v(T3_2))') FROM=302n
.meas tran e_gd_t3_2 PARAM='a_gd_t3_2 > b_gd_t3_2 + 0.01 ? a_gd_t3_2 : 0'
.meas tran b_gb_t3_2 MAX par('abs(v(xp2.g3)-v(xp2.m3))') FROM=250n TO=299n
.meas tran a_gb_t3_2 MAX par('abs(v(xp2.g3)-v(xp2.m3))') FROM=302n
.meas tran e_gb_t3_2 PARAM='a_gb_t3_2 > b_gb_t3_2 + 0.01 ? a_gb_t3_2 : 0'
.meas tran b_gs_t2_2 MAX par('abs(v(xp2.g2)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t2_2 MAX par('abs(v(xp2.g2)-v(VIN))') FROM=302n
.meas tran e_gs_t2_2 PARAM='a_gs_t2_2 > b_gs_t2_2 + 0.01 ? a_gs_t2_2 : 0'
.meas tran b_gd_t2_2 MAX par('abs(v(xp2.g2)-v(T2_2))') FROM=250n TO=299n
.meas tran a_gd_t2_2 MAX par('abs(v(xp2.g2)-v(T2_2))') FROM=302n
.meas tran e_gd_t2_2 PARAM='a_gd_t2_2 > b_gd_t2_2 + 0.01 ? a_gd_t2_2 : 0'
.meas tran b_gb_t2_2 MAX par('abs(v(xp2.g2)-v(xp2.m2))') FROM=250n TO=299n
.meas tran a_gb_t2_2 MAX par('abs(v(xp2.g2)-v(xp2.m2))') FROM=302n
.meas tran e_gb_t2_2 PARAM='a_gb_t2_2 > b_gb_t2_2 + 0.01 ? a_gb_t2_2 : 0'
.meas tran b_gs_j_2 MAX par('abs(v(xp2.gj)-v(T1_2))') FROM=250n TO=299n
.meas tran a_gs_j_2 MAX par('abs(v(xp2.gj)-v(T1_2))') FROM=302n
.meas tran e_gs_j_2 PARAM='a_gs_j_2 > b_gs_j_2 + 0.01 ? a_gs_j_2 : 0'
.meas tran b_gd_j_2 MAX par('abs(v(xp2.gj)-v(B2_2))') FROM=250n TO=299n
.meas tran a_gd_j_2 MAX par('abs(v(xp2.gj)-v(B2_2))') FROM=302n
.meas tran e_gd_j_2 PARAM='a_gd_j_2 > b_gd_j_2 + 0.01 ? a_gd_j_2 : 0'
.meas tran b_gb_j_2 MAX par('abs(v(xp2.gj)-v(xp2.mj))') FROM=250n TO=299n
.meas tran a_gb_j_2 MAX par('abs(v(xp2.gj)-v(xp2.mj))') FROM=302n
.meas tran e_gb_j_2 PARAM='a_gb_j_2 > b_gb_j_2 + 0.01 ? a_gb_j_2 : 0'
.meas tran b_gs_t3_3 MAX par('abs(v(xp3.g3)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t3_3 MAX par('abs(v(xp3.g3)-v(VIN))') FROM=302n
.meas tran e_gs_t3_3 PARAM='a_gs_t3_3 > b_gs_t3_3 + 0.01 ? a_gs_t3_3 : 0'
.meas tran b_gd_t3_3 MAX par('abs(v(xp3.g3)-v(T3_3))') FROM=250n TO=299n
.meas tran a_gd_t3_3 MAX par('abs(v(xp3.g3)-v(T3_3))') FROM=302n
.meas tran e_gd_t3_3 PARAM='a_gd_t3_3 > b_gd_t3_3 + 0.01 ? a_gd_t3_3 : 0'
.meas tran b_gb_t3_3 MAX par('abs(v(xp3.g3)-v(xp3.m3))') FROM=250n TO=299n
.meas tran a_gb_t3_3 MAX par('abs(v(xp3.g3)-v(xp3.m3))') FROM=302n
.meas tran e_gb_t3_3 PARAM='a_gb_t3_3 > b_gb_t3_3 + 0.01 ? a_gb_t3_3 : 0'
.meas tran b_gs_t2_3 MAX par('abs(v(xp3.g2)-v(VIN))') FROM=250n TO=299n
.meas tran a_gs_t2_3 MAX par('abs(v(xp3.g2)-v(VIN))') FROM=302n
.meas tran e_gs_t2_3 PARAM='a_gs_t2_3 > b_gs_t2_3 + 0.01 ? a_gs_t2_3 : 0'
.meas tran b_gd_t2_3 MAX par('abs(v(xp3.g2)-v(T2_3))') FROM=250n TO=299n
.meas tran a_gd_t2_3 MAX par('abs(v(xp3.g2)-v(T2_3))') FROM=302n
.meas tran e_gd_t2_3 PARAM='a_gd_t2_3 > b_gd_t2_3 + 0.01 ? a_gd_t2_3 : 0'
.meas tran b_gb_t2_3 MAX par('abs(v(xp3.g2)-v(xp3.m2))') FROM=250n TO=299n
.meas tran a_gb_t2_3 MAX par('abs(v(xp3.g2)-v(xp3.m2))') FROM=302n
.meas tran e_gb_t2_3 PARAM='a_gb_t2_3 > b_gb_t2_3 + 0.01 ? a_gb_t2_3 : 0'
.meas tran b_gs_j_3 MAX par('abs(v(xp3.gj)-v(T1_3))') FROM=250n TO=299n
.meas tran a_gs_j_3 MAX par('abs(v(xp3.gj)-v(T1_3))') FROM=302n
.meas tran e_gs_j_3 PARAM='a_gs_j_3 > b_gs_j_3 + 0.01 ? a_gs_j_3 : 0'
.meas tran b_gd_j_3 MAX par('abs(v(xp3.gj)-v(B2_3))') FROM=250n TO=299n
.meas tran a_gd_j_3 MAX par('abs(v(xp3.gj)-v(B2_3))') FROM=302n
.meas tran e_gd_j_3 PARAM='a_gd_j_3 > b_gd_j_3 + 0.01 ? a_gd_j_3 : 0'
.meas tran b_gb_j_3 MAX par('abs(v(xp3.gj)-v(xp3.mj))') FROM=250n TO=299n
.meas tran a_gb_j_3 MAX par('abs(v(xp3.gj)-v(xp3.mj))') FROM=302n
.meas tran e_gb_j_3 PARAM='a_gb_j_3 > b_gb_j_3 + 0.01 ? a_gb_j_3 : 0'
.meas tran run_max_v_p0 PARAM='max(max(max(max(max(max(max(max(b_gs_t3_1,b_gd_t3_1),b_gb_t3_1),b_gs_t2_1),b_gd_t2_1),b_gb_t2_1),b_gs_j_1),b_gd_j_1),b_gb_j_1)'
.meas tran run_max_v_p1 PARAM='max(max(max(max(max(max(max(max(b_gs_t3_2,b_gd_t3_2),b_gb_t3_2),b_gs_t2_2),b_gd_t2_2),b_gb_t2_2),b_gs_j_2),b_gd_j_2),b_gb_j_2)'
.meas tran run_max_v_p2 PARAM='max(max(max(max(max(max(max(max(b_gs_t3_3,b_gd_t3_3),b_gb_t3_3),b_gs_t2_3),b_gd_t2_3),b_gb_t2_3),b_gs_j_3),b_gd_j_3),b_gb_j_3)'
.meas tran run_max_v PARAM='max(max(run_max_v_p0,run_max_v_p1),run_max_v_p2)'
.meas tran gate_max_v_p0 PARAM='max(max(max(max(max(max(max(max(a_gs_t3_1,a_gd_t3_1),a_gb_t3_1),a_gs_t2_1),a_gd_t2_1),a_gb_t2_1),a_gs_j_1),a_gd_j_1),a_gb_j_1)'
.meas tran gate_max_v_p1 PARAM='max(max(max(max(max(max(max(max(a_gs_t3_2,a_gd_t3_2),a_gb_t3_2),a_gs_t2_2),a_gd_t2_2),a_gb_t2_2),a_gs_j_2),a_gd_j_2),a_gb_j_2)'
.meas tran gate_max_v_p2 PARAM='max(max(max(max(max(max(max(max(a_gs_t3_3,a_gd_t3_3),a_gb_t3_3),a_gs_t2_3),a_gd_t2_3),a_gb_t2_3),a_gs_j_3),a_gd_j_3),a_gb_j_3)'
.meas tran gate_max_v PARAM='max(max(gate_max_v_p0,gate_max_v_p1),gate_max_v_p2)'
.meas tran entry_max_v_p0 PARAM='max(max(max(max(max(max(max(max(e_gs_t3_1,e_gd_t3_1),e_gb_t3_1),e_gs_t2_1),e_gd_t2_1),e_gb_t2_1),e_gs_j_1),e_gd_j_1),e_gb_j_1)'
.meas tran entry_max_v_p1 PARAM='max(max(max(max(max(max(max(max(e_gs_t3_2,e_gd_t3_2),e_gb_t3_2),e_gs_t2_2),e_gd_t2_2),e_gb_t2_2),e_gs_j_2),e_gd_j_2),e_gb_j_2)'
.meas tran entry_max_v_p2 PARAM='max(max(max(max(max(max(max(max(e_gs_t3_3,e_gd_t3_3),e_gb_t3_3),e_gs_t2_3),e_gd_t2_3),e_gb_t2_3),e_gs_j_3),e_gd_j_3),e_gb_j_3)'
.meas tran entry_max_v PARAM='max(max(entry_max_v_p0,entry_max_v_p1),entry_max_v_p2)'
.tran 0.1n 1.3u
.end
