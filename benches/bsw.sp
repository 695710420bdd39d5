* bsw block bench: R_on, gate drive and droop of the five bsw classes, DR4 and DR6 cases
*
* Schematic bench (cells/bsw.spice), run at ss_1v40_0c mainly, also tt and ff_1v65_70c.
* Each class has its own supply (from {vdd} through the cell's 20 ohm, ramped over 200 ns, so no
* bootstrap cap starts from an operating point) and its own enable: a 0/{vdd} pulse through 1 kohm
* with 2 ns edges, first rising edge at 600 ns, period 250 ns (4 MHz), on for 75 ns (r: 160 ns).
* PRE is high (power-down) until 400 ns, so every Cb starts empty and charges in the refresh gap.
*
* Terminals of the measured switches: Y from a source at the class's on-level (x {vdd}) through
* 1 ohm; X from a second source through Rs (10 kohm; 20 kohm for h) whose voltage steps from the
* level to level + 2 V inside the on window (from 15 ns after the enable's rising edge to 8 ns
* before its falling edge): a current source of about 0.2 mA (0.1 mA for h) with a resistive
* compliance, which leaves X at the level while the switch is off. The current flows X -> Y, so
* Y, the terminal that the bootstrap refers to, is the source: gate - source = VIN - droop and
* source - bulk = the level, the worst case of the two current directions. The current is a
* peak of what the ring passes (50 uA and 20 uA loads, 12.5 pC and 5 pC a cycle in ~75 ns
* windows) and keeps V(X) - V(Y) well under the overdrive, so ron is the switch's resistance,
* not its saturation: at 1 mA (0.4 mA for h) the drop reaches the overdrive of r and h.
* Levels: g 0, l 0.5, in 1.0, r 1.5 (its highest of 1.5/1.0/0.5), h 2.0.
*
* Figures (the last of 8 cycles, after Cb has settled):
*   ron_C_ohm      (V(X) - V(Y)) / I(Y source), 5 ns before the X current ends (60 ns after the
*                  enable's rising edge; r: 145 ns)
*   vgx_C_v        V(G) - V(Y) there (the source is Y at the level; Y = X within I*R_on)
*   vth_C_v        the kit's hv NMOS threshold at the class's level (constant current 100 nA*W/L,
*                  Vds 0.1 V), from a replica whose gate is ramped during the run; its bulk is
*                  GND for g, l, in (substrate) and its source for r, h (their isolated wells)
*   vov_C_v        vgx_C_v - vth_C_v: the overdrive after droop, with body effect
*   droop_C_mv     [V(CT) - V(CB)] 2 ns before the enable rises  -  [V(G) - V(CB)] at the R_on point:
*                  what Cb loses to the gate and the driver while on
*   cbq_C          [V(CT) - V(CB)] before turn-on / droop = Cb * VIN / (the charge that Cb gives to
*                  the gate and driver): the Cb sizing ratio of design review DR5 (>= 25 r, h; 15 others)
*   qg_C_pc        gate-drive charge of one whole cycle: charge drawn from the class's VIN
*                  source, plus the net charge drawn from the two terminal sources together
*                  (the load current enters from X's source and leaves into Y's, so it cancels)
*   pgd_C_uw       the power of that drive at 4 MHz: (Q_VIN * VIN + Q_terminals * level) * 4 MHz
*   ton_C_ns       enable at VIN/2 (rising) to the gate at 90 % of its final V(G) - V(Y)
*   toff_C_ns      enable at VIN/2 (falling) to the gate at V(Y) + 0.5 V, below the threshold
*   vgx_equal_h_v  an h switch closing onto X = Y = 2 VIN, no current (design review DR4):
*                  V(G) - V(X) late in the on window, to hold >= VIN - 55 mV
*   ioff_swap_h_na an h switch held off (EN = 0, PRE released) with X = 1.5 VIN and Y = 0
*                  (design review DR6): current through the switch into Y's source, averaged over the last 200 ns
*   ioff_h_K_na    an h switch held off (EN = 0, PRE released) in case K (design review DC2, PD2):
*                  a  X = 0.5 VIN, Y = 2 VIN (H2 in phase 1, H3 in phase 2)
*                  b  X = 1.5 VIN, Y = 1.89 VIN (H1 in phase 2, X 0.39 VIN under VOUT_H)
*                  c  Y = 0.3 V, X = VIN (VOUT_H drained below T after a power-down)
*                  the larger of the currents from Y's and X's sources, averaged over the last
*                  200 ns (through the switch, its park devices and its wells)
*   vpark_h_K_v    the same cases: V(G) - min(V(X), V(Y)), its highest over the last 200 ns
*   vgx_move_r_ratio  an r switch whose terminals fall from 1.5 to 0.5 VIN inside its on window
*                  (as R2's at the phase edge): (V(G) - V(X)) / VIN late in the window, after the fall
*   kick_r_v       the step that one kick gives the r latch's kicked node pair: the main kick, ENB
*                  onto c, the node that decides the latch (d's small kick from ENA comes one
*                  inverter earlier and only lowers the gate of MNc, which fights c's). On the r
*                  switch (Xr) at its turn-off edge in the last cycle (X still at its level: the
*                  terminals move 6 ns later): V(c) - V(X) from ENB at 10 % to ENB at 90 % of the
*                  class's supply, over 0.8 (the step for a full supply step of ENB). The latch's
*                  fight inside that interval counts
*   hold_l_v       the l latch's hold of its off state (design failures row 42): the least
*                  V(c) - V(CB) of the l switch from 25 ns after its enable falls to 5 ns before the
*                  next rise, last cycle (c = CT while off; a lost state falls to CB)
*   vin_v          the level that the VIN pins see (after 20 ohm), for reference

.include ../cells/bsw.spice

.param tper=250n t0=600n
.param ton=73n tonr=158n
* X's source resistance: 2 V across it sets the current (0.2 mA; h 0.1 mA)
.param rsx=10k rsxh=20k

* ---- g: level 0 ----
VSg vin_g 0 PWL(0 0 200n {vdd})
RSg vin_g VINg 20
VENg en_g 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})
RENg en_g ENg 1k
VYg y_g 0 PWL(0 0 200n {0*vdd})
RYg y_g Yg 1
VXg x_g xs_g PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLg xs_g 0 PWL(0 0 200n {0*vdd})
RXg x_g Xg {rsx}
Xg Xg Yg ENg PRE VINg 0 bsw_g

* ---- l: level 0.5 ----
VSl vin_l 0 PWL(0 0 200n {vdd})
RSl vin_l VINl 20
VENl en_l 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})
RENl en_l ENl 1k
VYl y_l 0 PWL(0 0 200n {0.5*vdd})
RYl y_l Yl 1
VXl x_l xs_l PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLl xs_l 0 PWL(0 0 200n {0.5*vdd})
RXl x_l Xl {rsx}
Xl Xl Yl ENl PRE VINl 0 bsw_l

* ---- in: level 1.0 ----
VSi vin_i 0 PWL(0 0 200n {vdd})
RSi vin_i VINi 20
VENi en_i 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})
RENi en_i ENi 1k
VYi y_i 0 PWL(0 0 200n {1.0*vdd})
RYi y_i Yi 1
VXi x_i xs_i PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLi xs_i 0 PWL(0 0 200n {1.0*vdd})
RXi x_i Xi {rsx}
Xi Xi Yi ENi PRE VINi 0 bsw_in

* ---- r: level 1.5, on for 160 ns ----
VSr vin_r 0 PWL(0 0 200n {vdd})
RSr vin_r VINr 20
VENr en_r 0 PULSE(0 {vdd} {t0} 2n 2n {tonr} {tper})
RENr en_r ENr 1k
VYr y_r 0 PWL(0 0 200n {1.5*vdd})
RYr y_r Yr 1
VXr x_r xs_r PULSE(0 2 {t0+15n} 2n 2n {tonr-25n} {tper})
VXLr xs_r 0 PULSE(0 {1.5*vdd} {t0} 2n 2n {tonr+6n} {tper})
RXr x_r Xr {rsx}
Xr Xr Yr ENr PRE VINr 0 bsw_r

* ---- r with its terminals moving inside the on window (R2 at the phase edge: 1.5 -> 0.5 VIN
* in 5 ns, 80 ns after the enable rises); X to GND through 5 kohm, so it sits at 0 while off,
* as the ground switch holds it in the ring ----
VSm vin_m 0 PWL(0 0 200n {vdd})
RSm vin_m VINm 20
VENm en_m 0 PULSE(0 {vdd} {t0} 2n 2n {tonr} {tper})
RENm en_m ENm 1k
VYm y_m 0 PULSE({0.5*vdd} {1.5*vdd} {t0-20n} 2n 5n 98n {tper})
RYm y_m Ym 1
RXm Xm 0 5k
Xm Xm Ym ENm PRE VINm 0 bsw_r

* ---- h: level 2.0, 0.4 mA ----
VSh vin_h 0 PWL(0 0 200n {vdd})
RSh vin_h VINh 20
VENh en_h 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})
RENh en_h ENh 1k
VYh y_h 0 PWL(0 0 200n {2.0*vdd})
RYh y_h Yh 1
VXh x_h xs_h PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLh xs_h 0 PWL(0 0 200n {2.0*vdd})
RXh x_h Xh {rsxh}
Xh Xh Yh ENh PRE VINh 0 bsw_h

* ---- h closing onto equal terminals X = Y = 2 VIN (DR4) ----
VSe vin_e 0 PWL(0 0 200n {vdd})
RSe vin_e VINe 20
VENe en_e 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})
RENe en_e ENe 1k
VYe y_e 0 PWL(0 0 200n {2.0*vdd})
RYe y_e Ye 1
RXe y_e Xe 1
Xe Xe Ye ENe PRE VINe 0 bsw_h

* ---- h held off with X and Y swapped: X = 1.5 VIN, Y = 0 (DR6) ----
VSw vin_w 0 PWL(0 0 200n {vdd})
RSw vin_w VINw 20
VENw en_w 0 DC 0
RENw en_w ENw 1k
VYw y_w 0 DC 0
RYw y_w Yw 1
VXw x_w 0 PWL(0 0 200n {1.5*vdd})
RXw x_w Xw 1
Xw Xw Yw ENw PRE VINw 0 bsw_h

* ---- h held off (DC2, PD2): a X = 0.5 VIN, Y = 2 VIN; b X = 1.5 VIN, Y = 1.89 VIN;
*      c Y = 0.3 V, X = VIN; terminals through 1 ohm, ramped with the supplies ----
VSoa vin_oa 0 PWL(0 0 200n {vdd})
RSoa vin_oa VINoa 20
VYoa y_oa 0 PWL(0 0 200n {2.0*vdd})
RYoa y_oa Yoa 1
VXoa x_oa 0 PWL(0 0 200n {0.5*vdd})
RXoa x_oa Xoa 1
Xoa Xoa Yoa 0 PRE VINoa 0 bsw_h
VSob vin_ob 0 PWL(0 0 200n {vdd})
RSob vin_ob VINob 20
VYob y_ob 0 PWL(0 0 200n {1.89*vdd})
RYob y_ob Yob 1
VXob x_ob 0 PWL(0 0 200n {1.5*vdd})
RXob x_ob Xob 1
Xob Xob Yob 0 PRE VINob 0 bsw_h
VSoc vin_oc 0 PWL(0 0 200n {vdd})
RSoc vin_oc VINoc 20
VYoc y_oc 0 PWL(0 0 200n 0.3)
RYoc y_oc Yoc 1
VXoc x_oc 0 PWL(0 0 200n {vdd})
RXoc x_oc Xoc 1
Xoc Xoc Yoc 0 PRE VINoc 0 bsw_h

* ---- threshold replicas: one hv NMOS (10u/0.45u) per class level, source at the level, bulk as
*      the class is built (GND; the r and h wells on their source), drain at level + 0.1 V, gate
*      ramped slowly (1.3 V over 2.2 us, displacement current ~10 nA, far below the threshold
*      current): the constant-current threshold (100 nA * W/L) with the body effect that each
*      class has, to turn V(G) - V(source) into overdrive ----
VTSg vts_g 0 PWL(0 0 200n {0*vdd})
VTDg vtd_g 0 PWL(0 0 200n {0*vdd+0.1})
VTGg vtg_g 0 PWL(0 0 300n {0*vdd+0.3} 2500n {0*vdd+1.6})
XMVTg vtd_g vtg_g vts_g 0 sg13_hv_nmos w=10u l=0.45u ng=1
VTSl vts_l 0 PWL(0 0 200n {0.5*vdd})
VTDl vtd_l 0 PWL(0 0 200n {0.5*vdd+0.1})
VTGl vtg_l 0 PWL(0 0 300n {0.5*vdd+0.3} 2500n {0.5*vdd+1.6})
XMVTl vtd_l vtg_l vts_l 0 sg13_hv_nmos w=10u l=0.45u ng=1
VTSi vts_i 0 PWL(0 0 200n {1.0*vdd})
VTDi vtd_i 0 PWL(0 0 200n {1.0*vdd+0.1})
VTGi vtg_i 0 PWL(0 0 300n {1.0*vdd+0.3} 2500n {1.0*vdd+1.6})
XMVTi vtd_i vtg_i vts_i 0 sg13_hv_nmos w=10u l=0.45u ng=1
VTSr vts_r 0 PWL(0 0 200n {1.5*vdd})
VTDr vtd_r 0 PWL(0 0 200n {1.5*vdd+0.1})
VTGr vtg_r 0 PWL(0 0 300n {1.5*vdd+0.3} 2500n {1.5*vdd+1.6})
XMVTr vtd_r vtg_r vts_r vts_r sg13_hv_nmos w=10u l=0.45u ng=1
VTSh vts_h 0 PWL(0 0 200n {2.0*vdd})
VTDh vtd_h 0 PWL(0 0 200n {2.0*vdd+0.1})
VTGh vtg_h 0 PWL(0 0 300n {2.0*vdd+0.3} 2500n {2.0*vdd+1.6})
XMVTh vtd_h vtg_h vts_h vts_h sg13_hv_nmos w=10u l=0.45u ng=1

* ---- shared PRE: high through the supply ramp, released at 400 ns ----
VPRE pre_s 0 PWL(0 0 200n {vdd} 400n {vdd} 402n 0)
RPRE pre_s PRE 1k

.control
set noaskquit
save all
tran 0.1n 2600n 0 0.2n
let per = 250e-9
let tl = 600e-9 + 7*per
let tm = tl + 60e-9
let tmr = tl + 145e-9
let tp = tl - 2e-9
let tq1 = tl - 20e-9
let tq2 = tq1 + per
* the level that the VIN pins see
meas tran vin_v find v(VINh) at=$&tp
meas tran vsup find v(vin_h) at=$&tp
* ---- R_on and gate overdrive ----
meas tran vxg find v(Xg) at=$&tm
meas tran vyg find v(Yg) at=$&tm
meas tran iyg find i(VYg) at=$&tm
meas tran vgg find v(xg.g) at=$&tm
let ron_g_ohm = (vxg - vyg) / iyg
let vgx_g_v = vgg - vyg
meas tran vxl find v(Xl) at=$&tm
meas tran vyl find v(Yl) at=$&tm
meas tran iyl find i(VYl) at=$&tm
meas tran vgl find v(xl.g) at=$&tm
let ron_l_ohm = (vxl - vyl) / iyl
let vgx_l_v = vgl - vyl
meas tran vxi find v(Xi) at=$&tm
meas tran vyi find v(Yi) at=$&tm
meas tran iyi find i(VYi) at=$&tm
meas tran vgi find v(xi.g) at=$&tm
let ron_in_ohm = (vxi - vyi) / iyi
let vgx_in_v = vgi - vyi
meas tran vxr find v(Xr) at=$&tmr
meas tran vyr find v(Yr) at=$&tmr
meas tran iyr find i(VYr) at=$&tmr
meas tran vgr find v(xr.g) at=$&tmr
let ron_r_ohm = (vxr - vyr) / iyr
let vgx_r_v = vgr - vyr
meas tran vxh find v(Xh) at=$&tm
meas tran vyh find v(Yh) at=$&tm
meas tran iyh find i(VYh) at=$&tm
meas tran vgh find v(xh.g) at=$&tm
let ron_h_ohm = (vxh - vyh) / iyh
let vgx_h_v = vgh - vyh
* ---- switching times of the last cycle (edges after tq1, 20 ns before its enable rises):
*      enable at VIN/2 to the gate's 90 % (on) and to Y + 0.5 V (off: below every class's
*      threshold, so the switch has stopped conducting). Counted from tq1, not as the 8th
*      crossing: a first cycle whose gate stays under 90 % (Cb still filling) would shift the count ----
let half = vsup / 2
let thon = vyg + 0.9 * vgx_g_v
let thoff = vyg + 0.5
meas tran mton_g trig v(ENg) val=$&half td=$&tq1 rise=1 targ v(xg.g) val=$&thon td=$&tq1 rise=1
meas tran mtoff_g trig v(ENg) val=$&half td=$&tq1 fall=1 targ v(xg.g) val=$&thoff td=$&tq1 fall=1
let ton_g_ns = mton_g * 1e9
let toff_g_ns = mtoff_g * 1e9
let thon = vyl + 0.9 * vgx_l_v
let thoff = vyl + 0.5
meas tran mton_l trig v(ENl) val=$&half td=$&tq1 rise=1 targ v(xl.g) val=$&thon td=$&tq1 rise=1
meas tran mtoff_l trig v(ENl) val=$&half td=$&tq1 fall=1 targ v(xl.g) val=$&thoff td=$&tq1 fall=1
let ton_l_ns = mton_l * 1e9
let toff_l_ns = mtoff_l * 1e9
let thon = vyi + 0.9 * vgx_in_v
let thoff = vyi + 0.5
meas tran mton_in trig v(ENi) val=$&half td=$&tq1 rise=1 targ v(xi.g) val=$&thon td=$&tq1 rise=1
meas tran mtoff_in trig v(ENi) val=$&half td=$&tq1 fall=1 targ v(xi.g) val=$&thoff td=$&tq1 fall=1
let ton_in_ns = mton_in * 1e9
let toff_in_ns = mtoff_in * 1e9
let thon = vyr + 0.9 * vgx_r_v
let thoff = vyr + 0.5
meas tran mton_r trig v(ENr) val=$&half td=$&tq1 rise=1 targ v(xr.g) val=$&thon td=$&tq1 rise=1
meas tran mtoff_r trig v(ENr) val=$&half td=$&tq1 fall=1 targ v(xr.g) val=$&thoff td=$&tq1 fall=1
let ton_r_ns = mton_r * 1e9
let toff_r_ns = mtoff_r * 1e9
let thon = vyh + 0.9 * vgx_h_v
let thoff = vyh + 0.5
meas tran mton_h trig v(ENh) val=$&half td=$&tq1 rise=1 targ v(xh.g) val=$&thon td=$&tq1 rise=1
meas tran mtoff_h trig v(ENh) val=$&half td=$&tq1 fall=1 targ v(xh.g) val=$&thoff td=$&tq1 fall=1
let ton_h_ns = mton_h * 1e9
let toff_h_ns = mtoff_h * 1e9
* ---- thresholds and overdrive (vgx minus the threshold at the class's level) ----
let idvtg = -i(VTDg)
meas tran mvtgg find v(vtg_g) when idvtg=2.222e-6 rise=1
meas tran mvtsg find v(vts_g) when idvtg=2.222e-6 rise=1
let vth_g_v = mvtgg - mvtsg
let vov_g_v = vgx_g_v - vth_g_v
let idvtl = -i(VTDl)
meas tran mvtgl find v(vtg_l) when idvtl=2.222e-6 rise=1
meas tran mvtsl find v(vts_l) when idvtl=2.222e-6 rise=1
let vth_l_v = mvtgl - mvtsl
let vov_l_v = vgx_l_v - vth_l_v
let idvti = -i(VTDi)
meas tran mvtgi find v(vtg_i) when idvti=2.222e-6 rise=1
meas tran mvtsi find v(vts_i) when idvti=2.222e-6 rise=1
let vth_in_v = mvtgi - mvtsi
let vov_in_v = vgx_in_v - vth_in_v
let idvtr = -i(VTDr)
meas tran mvtgr find v(vtg_r) when idvtr=2.222e-6 rise=1
meas tran mvtsr find v(vts_r) when idvtr=2.222e-6 rise=1
let vth_r_v = mvtgr - mvtsr
let vov_r_v = vgx_r_v - vth_r_v
let idvth = -i(VTDh)
meas tran mvtgh find v(vtg_h) when idvth=2.222e-6 rise=1
meas tran mvtsh find v(vts_h) when idvth=2.222e-6 rise=1
let vth_h_v = mvtgh - mvtsh
let vov_h_v = vgx_h_v - vth_h_v
* ---- droop: Cb voltage before turn-on minus gate-to-bottom-plate voltage late in the on window ----
meas tran cbg0a find v(xg.ct) at=$&tp
let cbg0b = 0
let cbg0 = cbg0a - cbg0b
meas tran cbg1a find v(xg.g) at=$&tm
let cbg1b = 0
let cbg1 = cbg1a - cbg1b
let droop_g_mv = 1000 * (cbg0 - cbg1)
let cbq_g = cbg0 / (cbg0 - cbg1)
meas tran cbl0a find v(xl.ct) at=$&tp
meas tran cbl0b find v(xl.cb) at=$&tp
let cbl0 = cbl0a - cbl0b
meas tran cbl1a find v(xl.g) at=$&tm
meas tran cbl1b find v(xl.cb) at=$&tm
let cbl1 = cbl1a - cbl1b
let droop_l_mv = 1000 * (cbl0 - cbl1)
let cbq_l = cbl0 / (cbl0 - cbl1)
meas tran cbi0a find v(xi.ct) at=$&tp
meas tran cbi0b find v(xi.cb) at=$&tp
let cbi0 = cbi0a - cbi0b
meas tran cbi1a find v(xi.g) at=$&tm
meas tran cbi1b find v(xi.cb) at=$&tm
let cbi1 = cbi1a - cbi1b
let droop_in_mv = 1000 * (cbi0 - cbi1)
let cbq_in = cbi0 / (cbi0 - cbi1)
meas tran cbr0a find v(xr.ct) at=$&tp
meas tran cbr0b find v(Xr) at=$&tp
let cbr0 = cbr0a - cbr0b
meas tran cbr1a find v(xr.g) at=$&tmr
meas tran cbr1b find v(Xr) at=$&tmr
let cbr1 = cbr1a - cbr1b
let droop_r_mv = 1000 * (cbr0 - cbr1)
let cbq_r = cbr0 / (cbr0 - cbr1)
meas tran cbh0a find v(xh.ct) at=$&tp
meas tran cbh0b find v(xh.cb) at=$&tp
let cbh0 = cbh0a - cbh0b
meas tran cbh1a find v(xh.g) at=$&tm
meas tran cbh1b find v(xh.cb) at=$&tm
let cbh1 = cbh1a - cbh1b
let droop_h_mv = 1000 * (cbh0 - cbh1)
let cbq_h = cbh0 / (cbh0 - cbh1)
* ---- gate-drive charge of one cycle (the 7th, from 20 ns before its enable edge) ----
meas tran qvg integ i(VSg) from=$&tq1 to=$&tq2
meas tran qyg integ i(VYg) from=$&tq1 to=$&tq2
meas tran qxg integ i(VXLg) from=$&tq1 to=$&tq2
let qg_g_pc = -1e12 * (qvg + qyg + qxg)
let pving = -i(VSg) * v(vin_g)
let ptg = -(i(VYg) * v(y_g) + i(VXLg) * v(xs_g))
let pvg = pving + ptg
meas tran evg integ pvg from=$&tq1 to=$&tq2
let pgd_g_uw = 1e6 * 4e6 * evg
meas tran qvl integ i(VSl) from=$&tq1 to=$&tq2
meas tran qyl integ i(VYl) from=$&tq1 to=$&tq2
meas tran qxl integ i(VXLl) from=$&tq1 to=$&tq2
let qg_l_pc = -1e12 * (qvl + qyl + qxl)
let pvinl = -i(VSl) * v(vin_l)
let ptl = -(i(VYl) * v(y_l) + i(VXLl) * v(xs_l))
let pvl = pvinl + ptl
meas tran evl integ pvl from=$&tq1 to=$&tq2
let pgd_l_uw = 1e6 * 4e6 * evl
meas tran qvi integ i(VSi) from=$&tq1 to=$&tq2
meas tran qyi integ i(VYi) from=$&tq1 to=$&tq2
meas tran qxi integ i(VXLi) from=$&tq1 to=$&tq2
let qg_in_pc = -1e12 * (qvi + qyi + qxi)
let pvini = -i(VSi) * v(vin_i)
let pti = -(i(VYi) * v(y_i) + i(VXLi) * v(xs_i))
let pvi = pvini + pti
meas tran evi integ pvi from=$&tq1 to=$&tq2
let pgd_in_uw = 1e6 * 4e6 * evi
meas tran qvr integ i(VSr) from=$&tq1 to=$&tq2
meas tran qyr integ i(VYr) from=$&tq1 to=$&tq2
meas tran qxr integ i(VXLr) from=$&tq1 to=$&tq2
let qg_r_pc = -1e12 * (qvr + qyr + qxr)
let pvinr = -i(VSr) * v(vin_r)
let ptr = -(i(VYr) * v(y_r) + i(VXLr) * v(xs_r))
let pvr = pvinr + ptr
meas tran evr integ pvr from=$&tq1 to=$&tq2
let pgd_r_uw = 1e6 * 4e6 * evr
meas tran qvh integ i(VSh) from=$&tq1 to=$&tq2
meas tran qyh integ i(VYh) from=$&tq1 to=$&tq2
meas tran qxh integ i(VXLh) from=$&tq1 to=$&tq2
let qg_h_pc = -1e12 * (qvh + qyh + qxh)
let pvinh = -i(VSh) * v(vin_h)
let pth = -(i(VYh) * v(y_h) + i(VXLh) * v(xs_h))
let pvh = pvinh + pth
meas tran evh integ pvh from=$&tq1 to=$&tq2
let pgd_h_uw = 1e6 * 4e6 * evh
* ---- the gate-drive power split of the same cycle, by source and by window: rise (enable
*      edge -5 to +13 ns), on (to 3 ns before the falling edge), fall (to 22 ns after it), off
*      (to the next rise -5 ns). Source: vin = the class's VIN pin, y = the two terminals'
*      sources, each at its own voltage (the load current enters at X and leaves at Y at the
*      same level, so it cancels) ----
let tw0 = tl - 5e-9
let tw1 = tl + 13e-9
let tw4 = tl + per - 5e-9
let tw2 = tl + 72e-9
let tw3 = tl + 97e-9
meas tran egrise integ pvg from=$&tw0 to=$&tw1
let pgd_g_rise_uw = 1e6 * 4e6 * egrise
meas tran egon integ pvg from=$&tw1 to=$&tw2
let pgd_g_on_uw = 1e6 * 4e6 * egon
meas tran egfall integ pvg from=$&tw2 to=$&tw3
let pgd_g_fall_uw = 1e6 * 4e6 * egfall
meas tran egoff integ pvg from=$&tw3 to=$&tw4
let pgd_g_off_uw = 1e6 * 4e6 * egoff
meas tran eving integ pving from=$&tw0 to=$&tw4
meas tran etg integ ptg from=$&tw0 to=$&tw4
let pgd_g_vin_uw = 1e6 * 4e6 * eving
let pgd_g_y_uw = 1e6 * 4e6 * etg
let tw2 = tl + 72e-9
let tw3 = tl + 97e-9
meas tran elrise integ pvl from=$&tw0 to=$&tw1
let pgd_l_rise_uw = 1e6 * 4e6 * elrise
meas tran elon integ pvl from=$&tw1 to=$&tw2
let pgd_l_on_uw = 1e6 * 4e6 * elon
meas tran elfall integ pvl from=$&tw2 to=$&tw3
let pgd_l_fall_uw = 1e6 * 4e6 * elfall
meas tran eloff integ pvl from=$&tw3 to=$&tw4
let pgd_l_off_uw = 1e6 * 4e6 * eloff
meas tran evinl integ pvinl from=$&tw0 to=$&tw4
meas tran etl integ ptl from=$&tw0 to=$&tw4
let pgd_l_vin_uw = 1e6 * 4e6 * evinl
let pgd_l_y_uw = 1e6 * 4e6 * etl
let tw2 = tl + 72e-9
let tw3 = tl + 97e-9
meas tran eirise integ pvi from=$&tw0 to=$&tw1
let pgd_in_rise_uw = 1e6 * 4e6 * eirise
meas tran eion integ pvi from=$&tw1 to=$&tw2
let pgd_in_on_uw = 1e6 * 4e6 * eion
meas tran eifall integ pvi from=$&tw2 to=$&tw3
let pgd_in_fall_uw = 1e6 * 4e6 * eifall
meas tran eioff integ pvi from=$&tw3 to=$&tw4
let pgd_in_off_uw = 1e6 * 4e6 * eioff
meas tran evini integ pvini from=$&tw0 to=$&tw4
meas tran eti integ pti from=$&tw0 to=$&tw4
let pgd_in_vin_uw = 1e6 * 4e6 * evini
let pgd_in_y_uw = 1e6 * 4e6 * eti
let tw2 = tl + 157e-9
let tw3 = tl + 182e-9
meas tran errise integ pvr from=$&tw0 to=$&tw1
let pgd_r_rise_uw = 1e6 * 4e6 * errise
meas tran eron integ pvr from=$&tw1 to=$&tw2
let pgd_r_on_uw = 1e6 * 4e6 * eron
meas tran erfall integ pvr from=$&tw2 to=$&tw3
let pgd_r_fall_uw = 1e6 * 4e6 * erfall
meas tran eroff integ pvr from=$&tw3 to=$&tw4
let pgd_r_off_uw = 1e6 * 4e6 * eroff
meas tran evinr integ pvinr from=$&tw0 to=$&tw4
meas tran etr integ ptr from=$&tw0 to=$&tw4
let pgd_r_vin_uw = 1e6 * 4e6 * evinr
let pgd_r_y_uw = 1e6 * 4e6 * etr
let tw2 = tl + 72e-9
let tw3 = tl + 97e-9
meas tran ehrise integ pvh from=$&tw0 to=$&tw1
let pgd_h_rise_uw = 1e6 * 4e6 * ehrise
meas tran ehon integ pvh from=$&tw1 to=$&tw2
let pgd_h_on_uw = 1e6 * 4e6 * ehon
meas tran ehfall integ pvh from=$&tw2 to=$&tw3
let pgd_h_fall_uw = 1e6 * 4e6 * ehfall
meas tran ehoff integ pvh from=$&tw3 to=$&tw4
let pgd_h_off_uw = 1e6 * 4e6 * ehoff
meas tran evinh integ pvinh from=$&tw0 to=$&tw4
meas tran eth integ pth from=$&tw0 to=$&tw4
let pgd_h_vin_uw = 1e6 * 4e6 * evinh
let pgd_h_y_uw = 1e6 * 4e6 * eth
* ---- r: gate drive kept after its terminals fall by VIN inside the on window ----
meas tran vgm find v(xm.g) at=$&tmr
meas tran vxm find v(Xm) at=$&tmr
let vgx_move_r_ratio = (vgm - vxm) / vin_v
* ---- r: the main kick's step at the turn-off edge of the last cycle ----
let tk = tl + 150e-9
meas tran vsupr find v(vin_r) at=$&tp
let k10 = 0.1 * vsupr
let k90 = 0.9 * vsupr
let kcx = v(xr.c) - v(Xr)
meas tran tkc0 when v(xr.enb)=$&k10 rise=1 td=$&tk
meas tran tkc1 when v(xr.enb)=$&k90 rise=1 td=$&tk
meas tran kc0 find kcx at=$&tkc0
meas tran kc1 find kcx at=$&tkc1
let kick_r_v = (kc1 - kc0) / 0.8
* ---- l: hold of the off state, last cycle ----
let th0 = tl + 100e-9
let th1 = tl + per - 5e-9
let hlc = v(xl.xsw.c) - v(xl.cb)
meas tran mhold_l min hlc from=$&th0 to=$&th1
let hold_l_v = mhold_l
* ---- DR4: closing onto equal terminals ----
meas tran vge find v(xe.g) at=$&tm
meas tran vxe find v(Xe) at=$&tm
let vgx_equal_h_v = vge - vxe
* ---- DR6: off with X and Y swapped ----
meas tran ixw avg i(VYw) from=2400n to=2600n
let ioff_swap_h_na = 1e9 * ixw
* ---- DC2, PD2: h held off; each figure only from its own measures (a failed one prints none) ----
let pka = v(xoa.g) - (v(Xoa) + v(Yoa) - abs(v(Xoa) - v(Yoa))) / 2
let pkb = v(xob.g) - (v(Xob) + v(Yob) - abs(v(Xob) - v(Yob))) / 2
let pkc = v(xoc.g) - (v(Xoc) + v(Yoc) - abs(v(Xoc) - v(Yoc))) / 2
meas tran ioya avg i(VYoa) from=2400n to=2600n
meas tran ioxa avg i(VXoa) from=2400n to=2600n
meas tran vpark_h_a_v max pka from=2400n to=2600n
meas tran ioyb avg i(VYob) from=2400n to=2600n
meas tran ioxb avg i(VXob) from=2400n to=2600n
meas tran vpark_h_b_v max pkb from=2400n to=2600n
meas tran ioyc avg i(VYoc) from=2400n to=2600n
meas tran ioxc avg i(VXoc) from=2400n to=2600n
meas tran vpark_h_c_v max pkc from=2400n to=2600n
let ioff_h_a_na = 1e9 * (abs(ioya) + abs(ioxa) + abs(abs(ioya) - abs(ioxa))) / 2
let ioff_h_b_na = 1e9 * (abs(ioyb) + abs(ioxb) + abs(abs(ioyb) - abs(ioxb))) / 2
let ioff_h_c_na = 1e9 * (abs(ioyc) + abs(ioxc) + abs(abs(ioyc) - abs(ioxc))) / 2
echo "ron_g_ohm = $&ron_g_ohm"
echo "ron_l_ohm = $&ron_l_ohm"
echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_r_ohm = $&ron_r_ohm"
echo "ron_h_ohm = $&ron_h_ohm"
echo "vgx_g_v = $&vgx_g_v"
echo "vgx_l_v = $&vgx_l_v"
echo "vgx_in_v = $&vgx_in_v"
echo "vgx_r_v = $&vgx_r_v"
echo "vgx_h_v = $&vgx_h_v"
echo "vth_g_v = $&vth_g_v"
echo "vth_l_v = $&vth_l_v"
echo "vth_in_v = $&vth_in_v"
echo "vth_r_v = $&vth_r_v"
echo "vth_h_v = $&vth_h_v"
echo "vov_g_v = $&vov_g_v"
echo "vov_l_v = $&vov_l_v"
echo "vov_in_v = $&vov_in_v"
echo "vov_r_v = $&vov_r_v"
echo "vov_h_v = $&vov_h_v"
echo "cbq_g = $&cbq_g"
echo "cbq_l = $&cbq_l"
echo "cbq_in = $&cbq_in"
echo "cbq_r = $&cbq_r"
echo "cbq_h = $&cbq_h"
echo "droop_g_mv = $&droop_g_mv"
echo "droop_l_mv = $&droop_l_mv"
echo "droop_in_mv = $&droop_in_mv"
echo "droop_r_mv = $&droop_r_mv"
echo "droop_h_mv = $&droop_h_mv"
echo "qg_g_pc = $&qg_g_pc"
echo "qg_l_pc = $&qg_l_pc"
echo "qg_in_pc = $&qg_in_pc"
echo "qg_r_pc = $&qg_r_pc"
echo "qg_h_pc = $&qg_h_pc"
echo "pgd_g_uw = $&pgd_g_uw"
echo "pgd_l_uw = $&pgd_l_uw"
echo "pgd_in_uw = $&pgd_in_uw"
echo "pgd_r_uw = $&pgd_r_uw"
echo "pgd_h_uw = $&pgd_h_uw"
echo "pgd_g_vin_uw = $&pgd_g_vin_uw"
echo "pgd_g_y_uw = $&pgd_g_y_uw"
echo "pgd_g_rise_uw = $&pgd_g_rise_uw"
echo "pgd_g_on_uw = $&pgd_g_on_uw"
echo "pgd_g_fall_uw = $&pgd_g_fall_uw"
echo "pgd_g_off_uw = $&pgd_g_off_uw"
echo "pgd_l_vin_uw = $&pgd_l_vin_uw"
echo "pgd_l_y_uw = $&pgd_l_y_uw"
echo "pgd_l_rise_uw = $&pgd_l_rise_uw"
echo "pgd_l_on_uw = $&pgd_l_on_uw"
echo "pgd_l_fall_uw = $&pgd_l_fall_uw"
echo "pgd_l_off_uw = $&pgd_l_off_uw"
echo "pgd_in_vin_uw = $&pgd_in_vin_uw"
echo "pgd_in_y_uw = $&pgd_in_y_uw"
echo "pgd_in_rise_uw = $&pgd_in_rise_uw"
echo "pgd_in_on_uw = $&pgd_in_on_uw"
echo "pgd_in_fall_uw = $&pgd_in_fall_uw"
echo "pgd_in_off_uw = $&pgd_in_off_uw"
echo "pgd_r_vin_uw = $&pgd_r_vin_uw"
echo "pgd_r_y_uw = $&pgd_r_y_uw"
echo "pgd_r_rise_uw = $&pgd_r_rise_uw"
echo "pgd_r_on_uw = $&pgd_r_on_uw"
echo "pgd_r_fall_uw = $&pgd_r_fall_uw"
echo "pgd_r_off_uw = $&pgd_r_off_uw"
echo "pgd_h_vin_uw = $&pgd_h_vin_uw"
echo "pgd_h_y_uw = $&pgd_h_y_uw"
echo "pgd_h_rise_uw = $&pgd_h_rise_uw"
echo "pgd_h_on_uw = $&pgd_h_on_uw"
echo "pgd_h_fall_uw = $&pgd_h_fall_uw"
echo "pgd_h_off_uw = $&pgd_h_off_uw"
echo "ton_g_ns = $&ton_g_ns"
echo "toff_g_ns = $&toff_g_ns"
echo "ton_l_ns = $&ton_l_ns"
echo "toff_l_ns = $&toff_l_ns"
echo "ton_in_ns = $&ton_in_ns"
echo "toff_in_ns = $&toff_in_ns"
echo "ton_r_ns = $&ton_r_ns"
echo "toff_r_ns = $&toff_r_ns"
echo "ton_h_ns = $&ton_h_ns"
echo "toff_h_ns = $&toff_h_ns"
echo "vgx_equal_h_v = $&vgx_equal_h_v"
echo "ioff_swap_h_na = $&ioff_swap_h_na"
echo "vgx_move_r_ratio = $&vgx_move_r_ratio"
echo "kick_r_v = $&kick_r_v"
echo "hold_l_v = $&hold_l_v"
echo "ioff_h_a_na = $&ioff_h_a_na"
echo "vpark_h_a_v = $&vpark_h_a_v"
echo "ioff_h_b_na = $&ioff_h_b_na"
echo "vpark_h_b_v = $&vpark_h_b_v"
echo "ioff_h_c_na = $&ioff_h_c_na"
echo "vpark_h_c_v = $&vpark_h_c_v"
.endc
.end
