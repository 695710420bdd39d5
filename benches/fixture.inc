* pitsplit whole-circuit fixture (architecture section 8), included by the whole-circuit decks.
* The including deck sets: .param pd_start (1: power-down requested from the start), t_pd1 (its
* release, s), clk_stop (1: no clock), t_vlg (when the logic supply starts its ramp, s: 0 in
* every bench but supply_order), and adds the output loads.
* There is no bench reset: the macro's own power-on reset (RST_N, on its cut logic rail VLC)
* resets the controller whenever that rail comes up or power-down ends.
*
* VIN from the corner's {vdd} through 20 ohm (the cell's internal resistance), ramped in 200 ns.
VIN_SRC vin_src 0 PWL(0 0 200n {vdd})
RIN vin_src VIN 20
* VLOGIC from {vlogic} through 10 ohm: the macro's logic-supply pin, ramped in 200 ns from t_vlg
VLG_SRC vlg_src 0 PWL(0 0 {t_vlg+1n} 0 {t_vlg+201n} {vlogic})
RLG vlg_src VLOGIC 10
* the bench's own logic supply for the clock and control buffers (not counted as the macro's):
* the same logic supply, so it is absent while VLOGIC is
VBENCH vbench 0 PWL(0 0 {t_vlg+1n} 0 {t_vlg+201n} {vlogic})
* CLK: 12 MHz, 2 ns edges, 50 ohm, into a kit buffer
VCLK clk_src 0 PULSE(0 {vlogic*(1-clk_stop)} 300n 2n 2n 39.667n 83.333n)
RCLK clk_src clk_in 50
XBCLK CLK clk_in vbench 0 sg13g2_buf_1
* PD: 2 ns edges, 1 kohm, into a kit buffer; it goes to the macro's PD pin and the controller
VPD pd_src 0 PWL(0 {pd_start*vlogic} {t_pd1} {pd_start*vlogic} {t_pd1+2n} 0)
RPD pd_src pd_in 1k
XBPD PD pd_in vbench 0 sg13g2_buf_1
* the controller, through d_cosim, on the macro's cut rail VLC (d_cosim draws no current: the
* port documents the wiring) with the macro's reset RST_N; each of its outputs drives one of
* the macro's kit inverters
Xctrl CLK RST_N PD CTL_G1 CTL_G2 CTL_G3 CTL_R1 CTL_R2 CTL_R3 CTL_INA CTL_INB CTL_LA CTL_LB
+ CTL_H1 CTL_H2 CTL_H3 CTL_PRE READY VLC 0 ctrl_cosim
* the macro
Xdut VIN VLOGIC 0 VOUT_H VOUT_L PD CTL_G1 CTL_G2 CTL_G3 CTL_R1 CTL_R2 CTL_R3 CTL_INA CTL_INB
+ CTL_LA CTL_LB CTL_H1 CTL_H2 CTL_H3 CTL_PRE VLC RST_N pitsplit
* each output's 100 pF (off-chip load)
CLH VOUT_H 0 100p
CLL VOUT_L 0 100p
