pitsplit supply_order: VIN first, VLOGIC held at 0 for 5 us, then a normal start, rated loads
* VIN ramps from 0 in 200 ns; the logic supply (the VLOGIC pin and the bench's own logic: the
* clock and PD buffers) stays at 0 until 5.2 us, 5 us after VIN is up, then ramps in 200 ns.
* PD stays low. Until VLOGIC rises the macro's VIN-domain hold (its power-on reset on the cut
* logic rail) must keep every switch enable off and PRE on; then the power-on reset releases the
* controller and the converter starts as from a precharged power-down.
* benches/supply_order_post.py prints off_ok (no enable above 0.2 VIN and PRE above 0.8 VIN
* from the end of VIN's ramp until VLOGIC starts), i_vin_na (mean VIN current in the last
* microsecond before VLOGIC starts), t_release_us (from the end of VLOGIC's ramp until the hold
* lets go: the start-up of the rail detector and the power-on reset), vout_h_ratio and
* vout_l_ratio (each output's mean over the last microsecond over VIN's). The run lasts 11.5 us:
* the outputs settle about 2.7 us after VLOGIC is up at tt (8.1 us), and at tt the last
* microsecond's ratios lie within 1e-5 of a 14 us run's.
.include cells/pitsplit.spice
.include benches/ctrl_cosim.inc
.param pd_start=0 t_pd1=1 clk_stop=0 t_vlg=5.2u
.include benches/fixture.inc
RLH VOUT_H 0 {1.85*vdd/20u}
RLL VOUT_L 0 {0.44*vdd/50u}
.tran 1n 11.5u 0 2n uic
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vlogic) v(vlc) i(vin_src) v(vout_h) v(vout_l) v(xdut.hold) v(rst_n) v(xdut.en_g1) v(xdut.en_g2) v(xdut.en_g3) v(xdut.en_r1) v(xdut.en_r2) v(xdut.en_r3) v(xdut.en_ina) v(xdut.en_inb) v(xdut.en_la) v(xdut.en_lb) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_pre)
run
wrdata supply_order.txt v(vin) v(vlogic) v(vlc) i(vin_src) v(vout_h) v(vout_l) v(xdut.hold) v(rst_n) v(xdut.en_g1) v(xdut.en_g2) v(xdut.en_g3) v(xdut.en_r1) v(xdut.en_r2) v(xdut.en_r3) v(xdut.en_ina) v(xdut.en_inb) v(xdut.en_la) v(xdut.en_lb) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_pre)
.endc
.end
