* ==============================================================================================
* bsw_h3 bench: H3's way-2 switch on its ring levels
* ==============================================================================================
* Schematic bench (cells/bsw.spice), run at tt, ss_1v40_0c and ff_1v65_70c. Supplies, enable and
* PRE as the bsw bench (VIN through 20 ohm ramped over 200 ns, PRE released at 400 ns, enable
* 0/{vdd} through 1 kohm, first rising edge 600 ns, 250 ns period, on 73 ns).
*
* h3: bsw_h3 (domain on T2, refill from T3; architecture section 4a, way 2). X on T2's levels
* (2, 1, 0.5 VIN in its on phase and the two after), RF on T3's (1, 2, 1.5 VIN), Y = 2 VIN;
* edges 10 ns, X's rise with the enable's, its falls 10 ns after the enable falls. X carries the
* bsw bench's h current: a 2 V step through 20 kohm inside the on window (0.1 mA).
* ht: bsw_h on the same levels (RF unused), the switched plate where H3 sits.
*
* Figures (the last of 8 cycles):
*   ron_h3_ohm, vgx_h3_v, vov_h3_v, cbq_h3, droop_h3_mv, ton_h3_ns, toff_h3_ns  as the bsw bench's
*                  h figures (vov against the hv threshold at 2 VIN, source-tied well)
*   pgd_h3_uw      the VIN pin plus the Y, X and RF level sources (pgd_h3_y_uw), each at its own
*                  voltage over one whole cycle, x 4 MHz: the ring pays the domain's ride on T2
*                  and the refill from T3; the moving X's own junctions count as well, so it is
*                  read against pgd_ht_uw (bsw_h, same levels); pgd_h3_cut_uw = the difference
*   vpark_h3_run_v V(G) - min(V(X), V(Y)) over h3's off phases, highest
*   ioff_h3_K_na, vpark_h3_K_v  bsw_h3 held off (EN 0, PRE released): a X = 0.5 VIN, Y = 2 VIN,
*                  RF = 1.5 VIN (phase 2); c Y = 0.3 V, X = VIN, RF = 2 VIN (VOUT_H drained, C3
*                  full); the larger current from Y's or X's source and the gate's height above
*                  min(X, Y), over the last 200 ns

.include ../cells/bsw.spice

.param tper=250n t0=600n ton=73n rsxh=20k

VPRE pre_s 0 PWL(0 0 200n {vdd} 400n {vdd} 402n 0)
RPRE pre_s PRE 1k
VENh en_h 0 PULSE(0 {vdd} {t0} 2n 2n {ton} {tper})

* ---- H3 on its ring levels (architecture section 4a, way 2): X on T2's levels (2, 1, 0.5 VIN
*      in phases 3, 1, 2: on in phase 3), RF on T3's (1, 2, 1.5 VIN), Y = 2 VIN; edges 10 ns,
*      X's rise with the enable's, its falls 10 ns after the enable falls. h3 is bsw_h3;
*      ht is bsw_h on the same levels, the switched plate's cost where H3 sits ----
.param tw=10n
VT2b t2b 0 PWL(0 0 200n {0.5*vdd})
VT2p3 t2c t2b PULSE(0 {1.5*vdd} {t0+2n-tper} {tw} {tw} {ton} {tper})
VT2p1 t2 t2c PULSE(0 {0.5*vdd} {t0+85n-tper} {tw} {tw} {ton} {tper})
VT3b t3b 0 PWL(0 0 200n {1.0*vdd})
VT3p1 t3c t3b PULSE(0 {1.0*vdd} {t0+85n-tper} {tw} {tw} {ton} {tper})
VT3p2 t3 t3c PULSE(0 {0.5*vdd} {t0+168n-tper} {tw} {tw} {74n} {tper})
VSh3 vin_h3 0 PWL(0 0 200n {vdd})
RSh3 vin_h3 VINh3 20
RENh3 en_h ENh3 1k
VYh3 y_h3 0 PWL(0 0 200n {2.0*vdd})
RYh3 y_h3 Yh3 1
VXh3 x_h3 xs_h3 PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLh3 xs_h3 t2 DC 0
RXh3 x_h3 Xh3 {rsxh}
VRFh3 rf_h3 t3 DC 0
RRFh3 rf_h3 RFh3 1
Xh3 Xh3 Yh3 RFh3 ENh3 PRE VINh3 0 bsw_h3
VSht vin_ht 0 PWL(0 0 200n {vdd})
RSht vin_ht VINht 20
RENht en_h ENht 1k
VYht y_ht 0 PWL(0 0 200n {2.0*vdd})
RYht y_ht Yht 1
VXht x_ht xs_ht PULSE(0 2 {t0+15n} 2n 2n {ton-25n} {tper})
VXLht xs_ht t2 DC 0
RXht x_ht Xht {rsxh}
Xht Xht Yht ENht PRE VINht 0 bsw_h

* ---- h3 held off: a X = 0.5 VIN, Y = 2 VIN, RF = 1.5 VIN (phase 2); c Y = 0.3 V, X = VIN,
*      RF = 2 VIN (VOUT_H drained, C3 full) ----
VS3a vin_3a 0 PWL(0 0 200n {vdd})
RS3a vin_3a VIN3a 20
VY3a y_3a 0 PWL(0 0 200n {2.0*vdd})
RY3a y_3a Y3a 1
VX3a x_3a 0 PWL(0 0 200n {0.5*vdd})
RX3a x_3a X3a 1
VR3a r_3a 0 PWL(0 0 200n {1.5*vdd})
RR3a r_3a R3a 1
X3a X3a Y3a R3a 0 PRE VIN3a 0 bsw_h3
VS3c vin_3c 0 PWL(0 0 200n {vdd})
RS3c vin_3c VIN3c 20
VY3c y_3c 0 PWL(0 0 200n 0.3)
RY3c y_3c Y3c 1
VX3c x_3c 0 PWL(0 0 200n {vdd})
RX3c x_3c X3c 1
VR3c r_3c 0 PWL(0 0 200n {2.0*vdd})
RR3c r_3c R3c 1
X3c X3c Y3c R3c 0 PRE VIN3c 0 bsw_h3

* ---- threshold replica at 2 VIN, well on its source (the bsw bench's) ----
VTSh vts_h 0 PWL(0 0 200n {2.0*vdd})
VTDh vtd_h 0 PWL(0 0 200n {2.0*vdd+0.1})
VTGh vtg_h 0 PWL(0 0 300n {2.0*vdd+0.3} 2500n {2.0*vdd+1.6})
XMVTh vtd_h vtg_h vts_h vts_h sg13_hv_nmos w=10u l=0.45u ng=1

.control
set noaskquit
save all
tran 0.1n 2600n 0 0.2n
let per = 250e-9
let tl = 600e-9 + 7*per
let tm = tl + 60e-9
let tp = tl - 2e-9
let tq1 = tl - 20e-9
let tq2 = tq1 + per
meas tran vsup find v(vin_h3) at=$&tp
let half = vsup / 2
let idvth = -i(VTDh)
meas tran mvtgh find v(vtg_h) when idvth=2.222e-6 rise=1
meas tran mvtsh find v(vts_h) when idvth=2.222e-6 rise=1
let vth_h_v = mvtgh - mvtsh
* ---- h3 and ht on H3's levels: R_on, drive, Cb ratio and power (VIN pin, Y, X's and RF's
*      level sources, each at its own voltage) ----
meas tran vxh3 find v(Xh3) at=$&tm
meas tran vyh3 find v(Yh3) at=$&tm
meas tran iyh3 find i(VYh3) at=$&tm
meas tran vgh3 find v(xh3.g) at=$&tm
let ron_h3_ohm = (vxh3 - vyh3) / iyh3
let vgx_h3_v = vgh3 - vyh3
let vov_h3_v = vgx_h3_v - vth_h_v
meas tran c3t0 find v(xh3.ct) at=$&tp
meas tran c3b0 find v(xh3.cb) at=$&tp
meas tran c3b1 find v(xh3.cb) at=$&tm
let cbh30 = c3t0 - c3b0
let droop_h3_mv = 1000 * (cbh30 - (vgh3 - c3b1))
let cbq_h3 = cbh30 / (cbh30 - (vgh3 - c3b1))
let pvinh3 = -i(VSh3) * v(vin_h3)
let pth3 = -(i(VYh3) * v(y_h3) + i(VXLh3) * v(xs_h3) + i(VRFh3) * v(rf_h3))
meas tran evinh3 integ pvinh3 from=$&tq1 to=$&tq2
meas tran eth3 integ pth3 from=$&tq1 to=$&tq2
let pgd_h3_vin_uw = 1e6 * 4e6 * evinh3
let pgd_h3_y_uw = 1e6 * 4e6 * eth3
let pgd_h3_uw = pgd_h3_vin_uw + pgd_h3_y_uw
let thon3 = vyh3 + 0.9 * vgx_h3_v
let thoff3 = vyh3 + 0.5
meas tran mton_h3 trig v(ENh3) val=$&half td=$&tq1 rise=1 targ v(xh3.g) val=$&thon3 td=$&tq1 rise=1
meas tran mtoff_h3 trig v(ENh3) val=$&half td=$&tq1 fall=1 targ v(xh3.g) val=$&thoff3 td=$&tq1 fall=1
let ton_h3_ns = mton_h3 * 1e9
let toff_h3_ns = mtoff_h3 * 1e9
let pvinht = -i(VSht) * v(vin_ht)
let ptht = -(i(VYht) * v(y_ht) + i(VXLht) * v(xs_ht))
meas tran evinht integ pvinht from=$&tq1 to=$&tq2
meas tran etht integ ptht from=$&tq1 to=$&tq2
let pgd_ht_uw = 1e6 * 4e6 * (evinht + etht)
let pgd_h3_cut_uw = pgd_ht_uw - pgd_h3_uw
* the h3 off gate over its last off phases: V(G) - min(V(X), V(Y)), highest
let pk3 = v(xh3.g) - (v(Xh3) + v(Yh3) - abs(v(Xh3) - v(Yh3))) / 2
let tk30 = tl + 100e-9
let tk31 = tl + per - 5e-9
meas tran vpark_h3_run_v max pk3 from=$&tk30 to=$&tk31
* ---- h3 held off ----
let pk3a = v(x3a.g) - (v(X3a) + v(Y3a) - abs(v(X3a) - v(Y3a))) / 2
let pk3c = v(x3c.g) - (v(X3c) + v(Y3c) - abs(v(X3c) - v(Y3c))) / 2
meas tran io3ya avg i(VY3a) from=2400n to=2600n
meas tran io3xa avg i(VX3a) from=2400n to=2600n
meas tran vpark_h3_a_v max pk3a from=2400n to=2600n
meas tran io3yc avg i(VY3c) from=2400n to=2600n
meas tran io3xc avg i(VX3c) from=2400n to=2600n
meas tran vpark_h3_c_v max pk3c from=2400n to=2600n
let ioff_h3_a_na = 1e9 * (abs(io3ya) + abs(io3xa) + abs(abs(io3ya) - abs(io3xa))) / 2
let ioff_h3_c_na = 1e9 * (abs(io3yc) + abs(io3xc) + abs(abs(io3yc) - abs(io3xc))) / 2
echo "ron_h3_ohm = $&ron_h3_ohm"
echo "vgx_h3_v = $&vgx_h3_v"
echo "vov_h3_v = $&vov_h3_v"
echo "cbq_h3 = $&cbq_h3"
echo "droop_h3_mv = $&droop_h3_mv"
echo "pgd_h3_uw = $&pgd_h3_uw"
echo "pgd_h3_vin_uw = $&pgd_h3_vin_uw"
echo "pgd_h3_y_uw = $&pgd_h3_y_uw"
echo "pgd_ht_uw = $&pgd_ht_uw"
echo "pgd_h3_cut_uw = $&pgd_h3_cut_uw"
echo "ton_h3_ns = $&ton_h3_ns"
echo "toff_h3_ns = $&toff_h3_ns"
echo "vpark_h3_run_v = $&vpark_h3_run_v"
echo "ioff_h3_a_na = $&ioff_h3_a_na"
echo "vpark_h3_a_v = $&vpark_h3_a_v"
echo "ioff_h3_c_na = $&ioff_h3_c_na"
echo "vpark_h3_c_v = $&vpark_h3_c_v"
.endc
.end
