* core: the 13 bootstrapped power switches of pitsplit (architecture.md section 4).
* Each bsw instance is X Y EN PRE VIN GND; X is the terminal that is lower while the switch is off.
.include bsw.spice

.subckt core B1 T1 B2 T2 B3 T3 VIN VH VL GND EN_G1 EN_G2 EN_G3 EN_R1 EN_R2 EN_R3 EN_INA EN_INB
+ EN_LA EN_LB EN_H1 EN_H2 EN_H3 PRE
* ground switches, level 0
XG1 GND B1 EN_G1 PRE VIN GND bsw_g
XG2 GND B2 EN_G2 PRE VIN GND bsw_g
XG3 GND B3 EN_G3 PRE VIN GND bsw_g
* ring switches, on across two phases
XR1 B1 T3 EN_R1 PRE VIN GND bsw_r
XR2 B2 T1 EN_R2 PRE VIN GND bsw_r
XR3 B3 T2 EN_R3 PRE VIN GND bsw_r
* input switches, level VIN
XINA B3 VIN EN_INA PRE VIN GND bsw_in
XINB VIN T3 EN_INB PRE VIN GND bsw_in
* VOUT_L switches, level VIN/2
XLA VL T1 EN_LA PRE VIN GND bsw_l
XLB VL T2 EN_LB PRE VIN GND bsw_l
* VOUT_H switches, level 2 VIN
XH1 T3 VH EN_H1 PRE VIN GND bsw_h
XH2 T1 VH EN_H2 PRE VIN GND bsw_h
XH3 T2 VH EN_H3 PRE VIN GND bsw_h
* estimated routing loads of the core's nets (kit cparasitic, to substrate), before layout:
* ring, supply and output nets about 200 um of Metal2/3 each (~0.1 fF/um). The enables' and
* PRE's routing loads stand in pitsplit.spice (from each lvlshift to its switch); the wire
* loads inside each switch are in bsw.spice.
XWB1 B1 GND cparasitic c=20f
XWT1 T1 GND cparasitic c=20f
XWB2 B2 GND cparasitic c=20f
XWT2 T2 GND cparasitic c=20f
XWB3 B3 GND cparasitic c=20f
XWT3 T3 GND cparasitic c=20f
XWVH VH GND cparasitic c=20f
XWVL VL GND cparasitic c=20f
XWVIN VIN GND cparasitic c=20f
.ends core
