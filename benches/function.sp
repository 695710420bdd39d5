pitsplit function: cold start with the logic acting, rated loads, every capacitor empty
* Supplies ramp from 0 (uic: no operating point, so no latch starts half-way), power-down stays
* low, and the macro's power-on reset releases the controller once its logic rail is up. The post-processor (benches/function_post.py)
* prints ok (both outputs above their limits at the end, the three phases seen in order once
* `ready` has risen, no two enables of a phase edge overlapping at the switches' EN pins after
* it) and t_start_us.
* The run lasts 6 us: the slowest corner settles in 3.3 us (ss_1v40_0c), and the settled values
* are the means over the last microsecond (5-6 us): at tt they lie within 2e-5 of an 8 us run's.
.include cells/pitsplit.spice
.include benches/ctrl_cosim.inc
.param pd_start=0 t_pd1=1 clk_stop=0 t_vlg=0
.include benches/fixture.inc
* rated loads: each resistor draws the rated current at the output's limit (architecture §8)
RLH VOUT_H 0 {1.85*vdd/20u}
RLL VOUT_L 0 {0.44*vdd/50u}
.tran 1n 6u 0 2n uic
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(ready) v(vout_h) v(vout_l) v(xdut.en_g1) v(xdut.en_g2) v(xdut.en_g3) v(xdut.en_r1) v(xdut.en_r2) v(xdut.en_r3) v(xdut.en_ina) v(xdut.en_inb) v(xdut.en_la) v(xdut.en_lb) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_pre)
run
wrdata function.txt v(vin) v(ready) v(vout_h) v(vout_l) v(xdut.en_g1) v(xdut.en_g2) v(xdut.en_g3) v(xdut.en_r1) v(xdut.en_r2) v(xdut.en_r3) v(xdut.en_ina) v(xdut.en_inb) v(xdut.en_la) v(xdut.en_lb) v(xdut.en_h1) v(xdut.en_h2) v(xdut.en_h3) v(xdut.en_pre)
.endc
.end
