pitsplit nonoverlap: logic edge -> kit inverter -> lvlshift -> bootstrapped switch, 13 switches
* Each of the 13 switches of the core's switch table sits with X at the lowest level that it
* sees at either of its edges (the least body effect: its earliest turn-on and latest turn-off)
* and Y 50 mV above, so its channel current shows when it conducts: read at Y for g, r, in and l
* (their X also feeds the driver: r's Cb and latch, the parked gates of l and in), at X for h
* (its Y also feeds the bottom-plate switch and the well). The levels
* (x VIN, architecture section 2; design review CR1):
*   G1-G3 0; R1-R3 0 (each closes onto a B node that the opening G switch has just held at 0);
*   INa 0 (closes onto B3, held at 0 by G3 in Φ3); INb 1.0 (T3 = VIN at both of its edges);
*   La, Lb 0.5; H1 1.0 (closes with T3 still at VIN from Φ3); H2, H3 0.5 (close with T1, T2
*   still at VIN/2 from the phase before).
* The run, 2.85 us, holds 6 whole RUN cycles after `ready` (reset at 300 ns, ready at ~1.38 us,
* the sixth Φ1 end at ~2.72 us, the post-processor's count). The real controller (d_cosim), the kit
* inverters and the level shifters drive them, as in the macro. benches/nonoverlap_post.py
* prints min_ns: the least gap, over every phase edge and every pair of one switch that opens
* and one that closes, between the first ceasing to conduct (|I| < 1 uA) and the second starting.
.include cells/core.spice
.include cells/lvlshift.spice
.include benches/ctrl_cosim.inc
.param t_rst=300n
VIN_SRC vin_src 0 PWL(0 0 200n {vdd})
RIN vin_src VIN 20
VLG_SRC vlg_src 0 PWL(0 0 200n {vlogic})
RLG vlg_src VLOGIC 10
VBENCH vbench 0 PWL(0 0 200n {vlogic})
VCLK clk_src 0 PULSE(0 {vlogic} 300n 2n 2n 39.667n 83.333n)
RCLK clk_src clk_in 50
XBCLK CLK clk_in vbench 0 sg13g2_buf_1
VRST rst_src 0 PWL(0 0 {t_rst} 0 {t_rst+2n} {vlogic})
RRST rst_src rst_in 1k
XBRST RST_N rst_in vbench 0 sg13g2_buf_1
VPD PD 0 0
Xctrl CLK RST_N PD CTL_G1 CTL_G2 CTL_G3 CTL_R1 CTL_R2 CTL_R3 CTL_INA CTL_INB CTL_LA CTL_LB
+ CTL_H1 CTL_H2 CTL_H3 CTL_PRE READY vbench 0 ctrl_cosim
* the chain of each switch as in the macro: kit inverter, input wire, level shifter, enable wire, switch
XI_G1 L_G1 CTL_G1 VLOGIC 0 sg13g2_inv_1
XS_G1 L_G1 VLOGIC VIN 0 EN_G1 0 0 lvlshift
XW_G1 EN_G1 0 cparasitic c=5f
XWL_G1 L_G1 0 cparasitic c=10f
XI_G2 L_G2 CTL_G2 VLOGIC 0 sg13g2_inv_1
XS_G2 L_G2 VLOGIC VIN 0 EN_G2 0 0 lvlshift
XW_G2 EN_G2 0 cparasitic c=5f
XWL_G2 L_G2 0 cparasitic c=10f
XI_G3 L_G3 CTL_G3 VLOGIC 0 sg13g2_inv_1
XS_G3 L_G3 VLOGIC VIN 0 EN_G3 0 0 lvlshift
XW_G3 EN_G3 0 cparasitic c=5f
XWL_G3 L_G3 0 cparasitic c=10f
XI_R1 L_R1 CTL_R1 VLOGIC 0 sg13g2_inv_1
XS_R1 L_R1 VLOGIC VIN 0 EN_R1 0 0 lvlshift
XW_R1 EN_R1 0 cparasitic c=5f
XWL_R1 L_R1 0 cparasitic c=10f
XI_R2 L_R2 CTL_R2 VLOGIC 0 sg13g2_inv_1
XS_R2 L_R2 VLOGIC VIN 0 EN_R2 0 0 lvlshift
XW_R2 EN_R2 0 cparasitic c=5f
XWL_R2 L_R2 0 cparasitic c=10f
XI_R3 L_R3 CTL_R3 VLOGIC 0 sg13g2_inv_1
XS_R3 L_R3 VLOGIC VIN 0 EN_R3 0 0 lvlshift
XW_R3 EN_R3 0 cparasitic c=5f
XWL_R3 L_R3 0 cparasitic c=10f
XI_INA L_INA CTL_INA VLOGIC 0 sg13g2_inv_1
XS_INA L_INA VLOGIC VIN 0 EN_INA 0 0 lvlshift
XW_INA EN_INA 0 cparasitic c=5f
XWL_INA L_INA 0 cparasitic c=10f
XI_INB L_INB CTL_INB VLOGIC 0 sg13g2_inv_1
XS_INB L_INB VLOGIC VIN 0 EN_INB 0 0 lvlshift
XW_INB EN_INB 0 cparasitic c=5f
XWL_INB L_INB 0 cparasitic c=10f
XI_LA L_LA CTL_LA VLOGIC 0 sg13g2_inv_1
XS_LA L_LA VLOGIC VIN 0 EN_LA 0 0 lvlshift
XW_LA EN_LA 0 cparasitic c=5f
XWL_LA L_LA 0 cparasitic c=10f
XI_LB L_LB CTL_LB VLOGIC 0 sg13g2_inv_1
XS_LB L_LB VLOGIC VIN 0 EN_LB 0 0 lvlshift
XW_LB EN_LB 0 cparasitic c=5f
XWL_LB L_LB 0 cparasitic c=10f
XI_H1 L_H1 CTL_H1 VLOGIC 0 sg13g2_inv_1
XS_H1 L_H1 VLOGIC VIN 0 EN_H1 0 0 lvlshift
XW_H1 EN_H1 0 cparasitic c=5f
XWL_H1 L_H1 0 cparasitic c=10f
XI_H2 L_H2 CTL_H2 VLOGIC 0 sg13g2_inv_1
XS_H2 L_H2 VLOGIC VIN 0 EN_H2 0 0 lvlshift
XW_H2 EN_H2 0 cparasitic c=5f
XWL_H2 L_H2 0 cparasitic c=10f
XI_H3 L_H3 CTL_H3 VLOGIC 0 sg13g2_inv_1
XS_H3 L_H3 VLOGIC VIN 0 EN_H3 0 0 lvlshift
XW_H3 EN_H3 0 cparasitic c=5f
XWL_H3 L_H3 0 cparasitic c=10f
XI_PRE L_PRE CTL_PRE VLOGIC 0 sg13g2_inv_1
XS_PRE L_PRE VLOGIC VIN 0 EN_PRE 0 0 lvlshift
XW_PRE EN_PRE 0 cparasitic c=5f
XWL_PRE L_PRE 0 cparasitic c=10f
* X at the level through its own source (its current is the channel's), Y 50 mV above; both
* ramp with the supplies, so that no junction starts forward-biased
VX_G1 X_G1 0 PWL(0 0 200n {0*vdd})
VY_G1 Y_G1 0 PWL(0 0 200n {0*vdd+0.05})
XG1 X_G1 Y_G1 EN_G1 EN_PRE VIN 0 bsw_g
VX_G2 X_G2 0 PWL(0 0 200n {0*vdd})
VY_G2 Y_G2 0 PWL(0 0 200n {0*vdd+0.05})
XG2 X_G2 Y_G2 EN_G2 EN_PRE VIN 0 bsw_g
VX_G3 X_G3 0 PWL(0 0 200n {0*vdd})
VY_G3 Y_G3 0 PWL(0 0 200n {0*vdd+0.05})
XG3 X_G3 Y_G3 EN_G3 EN_PRE VIN 0 bsw_g
VX_R1 X_R1 0 PWL(0 0 200n {0.0*vdd})
VY_R1 Y_R1 0 PWL(0 0 200n {0.0*vdd+0.05})
XR1 X_R1 Y_R1 EN_R1 EN_PRE VIN 0 bsw_r
VX_R2 X_R2 0 PWL(0 0 200n {0.0*vdd})
VY_R2 Y_R2 0 PWL(0 0 200n {0.0*vdd+0.05})
XR2 X_R2 Y_R2 EN_R2 EN_PRE VIN 0 bsw_r
VX_R3 X_R3 0 PWL(0 0 200n {0.0*vdd})
VY_R3 Y_R3 0 PWL(0 0 200n {0.0*vdd+0.05})
XR3 X_R3 Y_R3 EN_R3 EN_PRE VIN 0 bsw_r
VX_INA X_INA 0 PWL(0 0 200n {0.0*vdd})
VY_INA Y_INA 0 PWL(0 0 200n {0.0*vdd+0.05})
XINA X_INA Y_INA EN_INA EN_PRE VIN 0 bsw_in
VX_INB X_INB 0 PWL(0 0 200n {1.0*vdd})
VY_INB Y_INB 0 PWL(0 0 200n {1.0*vdd+0.05})
XINB X_INB Y_INB EN_INB EN_PRE VIN 0 bsw_in
VX_LA X_LA 0 PWL(0 0 200n {0.5*vdd})
VY_LA Y_LA 0 PWL(0 0 200n {0.5*vdd+0.05})
XLA X_LA Y_LA EN_LA EN_PRE VIN 0 bsw_l
VX_LB X_LB 0 PWL(0 0 200n {0.5*vdd})
VY_LB Y_LB 0 PWL(0 0 200n {0.5*vdd+0.05})
XLB X_LB Y_LB EN_LB EN_PRE VIN 0 bsw_l
VX_H1 X_H1 0 PWL(0 0 200n {1.0*vdd})
VY_H1 Y_H1 0 PWL(0 0 200n {1.0*vdd+0.05})
XH1 X_H1 Y_H1 EN_H1 EN_PRE VIN 0 bsw_h
VX_H2 X_H2 0 PWL(0 0 200n {0.5*vdd})
VY_H2 Y_H2 0 PWL(0 0 200n {0.5*vdd+0.05})
XH2 X_H2 Y_H2 EN_H2 EN_PRE VIN 0 bsw_h
VX_H3 X_H3 0 PWL(0 0 200n {0.5*vdd})
VY_H3 Y_H3 0 PWL(0 0 200n {0.5*vdd+0.05})
XH3 X_H3 Y_H3 EN_H3 EN_PRE VIN 0 bsw_h
* capacitance section: the corner's, or a row's own (at); printed
.param cpara_run = {cap_cpara}
.param carea_run = {cap_carea}
.meas tran cap_cpara param='cpara_run'
.meas tran cap_carea_ff_um2 param='carea_run*1e15'
.tran 0.2n 2.85u 0 0.5n uic
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(ready) i(vy_g1) i(vy_g2) i(vy_g3) i(vy_r1) i(vy_r2) i(vy_r3) i(vy_ina) i(vy_inb) i(vy_la) i(vy_lb) i(vx_h1) i(vx_h2) i(vx_h3)
run
wrdata nonoverlap.txt v(vin) v(ready) i(vy_g1) i(vy_g2) i(vy_g3) i(vy_r1) i(vy_r2) i(vy_r3) i(vy_ina) i(vy_inb) i(vy_la) i(vy_lb) i(vx_h1) i(vx_h2) i(vx_h3)
.endc
.end
