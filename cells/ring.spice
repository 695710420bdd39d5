* ============================================================================
* ring: flying capacitors, VOUT_L decoupling, core and precharge
* ============================================================================
* Flying capacitors: arrays of separate cap_cmim 73 x 73 um (8.0 pF; MIM.g allows 5625 um2 a
* device; one mismatch draw each). PLUS (top plate) on the T node, MINUS (Metal5) on the B node.
* Metal5 plate to substrate (kit extraction figures, cap_cmim has none):
* 7.136 aF/um2 x 5329 um2 + 27.527 aF/um x 292 um = 46.1 fF an instance.
* C1/C2/C3 = 16/64/64 pF (2/8/8): the model's least fixed loss with >= 10 mV on both outputs at
* ss_1v40_0c (model notes, ring sizing). CDL 56 pF (7) on VOUT_L from the MIM area freed.
.include core.spice
.include precharge.spice
.subckt ring VIN GND VH VL EN_G1 EN_G2 EN_G3 EN_R1 EN_R2 EN_R3 EN_INA EN_INB EN_LA EN_LB
+ EN_H1 EN_H2 EN_H3 PRE
* C1: 2 x 8.0 pF
XC1_1 T1 B1 cap_cmim w=73u l=73u
XP1_1 B1 GND cparasitic c=46.1f
XC1_2 T1 B1 cap_cmim w=73u l=73u
XP1_2 B1 GND cparasitic c=46.1f
* C2: 8 x 8.0 pF
XC2_1 T2 B2 cap_cmim w=73u l=73u
XP2_1 B2 GND cparasitic c=46.1f
XC2_2 T2 B2 cap_cmim w=73u l=73u
XP2_2 B2 GND cparasitic c=46.1f
XC2_3 T2 B2 cap_cmim w=73u l=73u
XP2_3 B2 GND cparasitic c=46.1f
XC2_4 T2 B2 cap_cmim w=73u l=73u
XP2_4 B2 GND cparasitic c=46.1f
XC2_5 T2 B2 cap_cmim w=73u l=73u
XP2_5 B2 GND cparasitic c=46.1f
XC2_6 T2 B2 cap_cmim w=73u l=73u
XP2_6 B2 GND cparasitic c=46.1f
XC2_7 T2 B2 cap_cmim w=73u l=73u
XP2_7 B2 GND cparasitic c=46.1f
XC2_8 T2 B2 cap_cmim w=73u l=73u
XP2_8 B2 GND cparasitic c=46.1f
* C3: 8 x 8.0 pF
XC3_1 T3 B3 cap_cmim w=73u l=73u
XP3_1 B3 GND cparasitic c=46.1f
XC3_2 T3 B3 cap_cmim w=73u l=73u
XP3_2 B3 GND cparasitic c=46.1f
XC3_3 T3 B3 cap_cmim w=73u l=73u
XP3_3 B3 GND cparasitic c=46.1f
XC3_4 T3 B3 cap_cmim w=73u l=73u
XP3_4 B3 GND cparasitic c=46.1f
XC3_5 T3 B3 cap_cmim w=73u l=73u
XP3_5 B3 GND cparasitic c=46.1f
XC3_6 T3 B3 cap_cmim w=73u l=73u
XP3_6 B3 GND cparasitic c=46.1f
XC3_7 T3 B3 cap_cmim w=73u l=73u
XP3_7 B3 GND cparasitic c=46.1f
XC3_8 T3 B3 cap_cmim w=73u l=73u
XP3_8 B3 GND cparasitic c=46.1f
* CDL: 7 x 8.0 pF, VOUT_L to GND; Metal5 plate on GND (no plate loss: VOUT_L does not move)
XCDL_1 VL GND cap_cmim w=73u l=73u
XCDL_2 VL GND cap_cmim w=73u l=73u
XCDL_3 VL GND cap_cmim w=73u l=73u
XCDL_4 VL GND cap_cmim w=73u l=73u
XCDL_5 VL GND cap_cmim w=73u l=73u
XCDL_6 VL GND cap_cmim w=73u l=73u
XCDL_7 VL GND cap_cmim w=73u l=73u
* wire from the capacitor arrays to the core: ~300 um of Metal5/TopMetal1 strap a node,
* ~0.1 fF/um to substrate
XWB1 B1 GND cparasitic c=30f
XWT1 T1 GND cparasitic c=30f
XWB2 B2 GND cparasitic c=30f
XWT2 T2 GND cparasitic c=30f
XWB3 B3 GND cparasitic c=30f
XWT3 T3 GND cparasitic c=30f
Xcore B1 T1 B2 T2 B3 T3 VIN VH VL GND EN_G1 EN_G2 EN_G3 EN_R1 EN_R2 EN_R3 EN_INA EN_INB
+ EN_LA EN_LB EN_H1 EN_H2 EN_H3 PRE core
Xpre PRE VIN GND B1 T1 B2 T2 B3 T3 precharge
.ends ring
