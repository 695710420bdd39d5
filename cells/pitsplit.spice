* pitsplit: the macro's top level. The logic's 14 active-low outputs CTL* each drive a kit
* sg13g2_inv_1 on the cut logic rail VLC (active-high enables in the logic domain), then a
* lvlshift to the VIN domain with the turn-on edge delayed (dead time), then the ring's switch
* enables. CTL order: G1 G2 G3 R1 R2 R3 INA INB LA LB H1 H2 H3 PRE (the controller's out[0..13]).
*
* Power-down and supply order (architecture section 5; design review CR3, CR4, PC3):
*   PD (0/VLOGIC) -> pdshift -> PDH (VIN domain, 1 = power-down);
*   PDH at VIN turns the hv header (lheader) off: VLC, the supply of the controller, the 14 kit
*   inverters and the shifters' LV input stages, is cut from the VLOGIC pin;
*   vlcpor, on VLC and PDH, holds the controller's reset RST_N (0/VLC) low and the shifters'
*   hold HOLD high until VLC is up, PDH is low, and ~0.3 us more: in the hold every enable is
*   off and PRE is on inside the level shifters, with or without VLOGIC. So VIN may come first,
*   and the controller always leaves power-down from reset.
* Ports beyond the specification's VIN VLOGIC GND VOUT_H VOUT_L PD CTL[14]: the controller's
* supply VLC and its reset RST_N, which the macro gives to the logic block beside it.
.include ring.spice
.include lvlshift.spice
.include pdshift.spice
.include lheader.spice
.include vlcpor.spice
.subckt pitsplit VIN VLOGIC GND VOUT_H VOUT_L PD CTL_G1 CTL_G2 CTL_G3 CTL_R1 CTL_R2 CTL_R3
+ CTL_INA CTL_INB CTL_LA CTL_LB CTL_H1 CTL_H2 CTL_H3 CTL_PRE VLC RST_N
* power-down path
XPDS PD VLOGIC VIN GND PDH pdshift
XHDR VLOGIC VLC PDH GND lheader
XPOR VLC PDH VIN GND HOLD RST_N vlcpor
* HOLD runs along the 14 shifters (~300 um, ~0.1 fF/um)
XW_HOLD HOLD GND cparasitic c=30f
* the 14 chains: kit inverter on VLC, level shifter (hold: HOFF for the enables, HON for PRE)
XI_G1 L_G1 CTL_G1 VLC GND sg13g2_inv_1
XS_G1 L_G1 VLC VIN GND EN_G1 HOLD GND lvlshift
XI_G2 L_G2 CTL_G2 VLC GND sg13g2_inv_1
XS_G2 L_G2 VLC VIN GND EN_G2 HOLD GND lvlshift
XI_G3 L_G3 CTL_G3 VLC GND sg13g2_inv_1
XS_G3 L_G3 VLC VIN GND EN_G3 HOLD GND lvlshift
XI_R1 L_R1 CTL_R1 VLC GND sg13g2_inv_1
XS_R1 L_R1 VLC VIN GND EN_R1 HOLD GND lvlshift
XI_R2 L_R2 CTL_R2 VLC GND sg13g2_inv_1
XS_R2 L_R2 VLC VIN GND EN_R2 HOLD GND lvlshift
XI_R3 L_R3 CTL_R3 VLC GND sg13g2_inv_1
XS_R3 L_R3 VLC VIN GND EN_R3 HOLD GND lvlshift
XI_INA L_INA CTL_INA VLC GND sg13g2_inv_1
XS_INA L_INA VLC VIN GND EN_INA HOLD GND lvlshift
XI_INB L_INB CTL_INB VLC GND sg13g2_inv_1
XS_INB L_INB VLC VIN GND EN_INB HOLD GND lvlshift
XI_LA L_LA CTL_LA VLC GND sg13g2_inv_1
XS_LA L_LA VLC VIN GND EN_LA HOLD GND lvlshift
XI_LB L_LB CTL_LB VLC GND sg13g2_inv_1
XS_LB L_LB VLC VIN GND EN_LB HOLD GND lvlshift
XI_H1 L_H1 CTL_H1 VLC GND sg13g2_inv_1
XS_H1 L_H1 VLC VIN GND EN_H1 HOLD GND lvlshift
XI_H2 L_H2 CTL_H2 VLC GND sg13g2_inv_1
XS_H2 L_H2 VLC VIN GND EN_H2 HOLD GND lvlshift
XI_H3 L_H3 CTL_H3 VLC GND sg13g2_inv_1
XS_H3 L_H3 VLC VIN GND EN_H3 HOLD GND lvlshift
XI_PRE L_PRE CTL_PRE VLC GND sg13g2_inv_1
XS_PRE L_PRE VLC VIN GND EN_PRE GND HOLD lvlshift
* wires: each shifter beside its switch, ~50 um of enable (~0.1 fF/um); the ~100 um
* run from the kit inverters on the shifter's VLOGIC-side input L_* (architecture
* section 7: the long wire swings VLOGIC, not VIN)
XW_G1 EN_G1 GND cparasitic c=5f
XWL_G1 L_G1 GND cparasitic c=10f
XW_G2 EN_G2 GND cparasitic c=5f
XWL_G2 L_G2 GND cparasitic c=10f
XW_G3 EN_G3 GND cparasitic c=5f
XWL_G3 L_G3 GND cparasitic c=10f
XW_R1 EN_R1 GND cparasitic c=5f
XWL_R1 L_R1 GND cparasitic c=10f
XW_R2 EN_R2 GND cparasitic c=5f
XWL_R2 L_R2 GND cparasitic c=10f
XW_R3 EN_R3 GND cparasitic c=5f
XWL_R3 L_R3 GND cparasitic c=10f
XW_INA EN_INA GND cparasitic c=5f
XWL_INA L_INA GND cparasitic c=10f
XW_INB EN_INB GND cparasitic c=5f
XWL_INB L_INB GND cparasitic c=10f
XW_LA EN_LA GND cparasitic c=5f
XWL_LA L_LA GND cparasitic c=10f
XW_LB EN_LB GND cparasitic c=5f
XWL_LB L_LB GND cparasitic c=10f
XW_H1 EN_H1 GND cparasitic c=5f
XWL_H1 L_H1 GND cparasitic c=10f
XW_H2 EN_H2 GND cparasitic c=5f
XWL_H2 L_H2 GND cparasitic c=10f
XW_H3 EN_H3 GND cparasitic c=5f
XWL_H3 L_H3 GND cparasitic c=10f
XW_PRE EN_PRE GND cparasitic c=5f
XWL_PRE L_PRE GND cparasitic c=10f
Xring VIN GND VOUT_H VOUT_L EN_G1 EN_G2 EN_G3 EN_R1 EN_R2 EN_R3 EN_INA EN_INB EN_LA EN_LB
+ EN_H1 EN_H2 EN_H3 EN_PRE ring
.ends pitsplit
