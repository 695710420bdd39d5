pitsplit wake: leaving power-down with 100 pF and the rated load on each output
* Supplies ramp from 0 with power-down requested from the start and the clock running: the
* precharge path fills the ring while both outputs stay open and drained by their loads (the
* state after a long sleep). Power-down is released at 2.5 us; benches/wake_post.py prints
* t_settle_us, from that release until both outputs stay within 95% of their settled values
* (the mean of the last microsecond), the later of the two. The run lasts 8 us: the slowest
* corner settles 3.1 us after the release (ss_1v40_0c, 5.6 us), and at tt the figure lies within
* 0.3 ns of an 8.5 us run's.
.include cells/pitsplit.spice
.include benches/ctrl_cosim.inc
.param pd_start=1 t_pd1=2.5u clk_stop=0 t_vlg=0
.include benches/fixture.inc
RLH VOUT_H 0 {1.85*vdd/20u}
RLL VOUT_L 0 {0.44*vdd/50u}
.tran 1n 8u 0 2n uic
.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout_h) v(vout_l)
run
wrdata wake.txt v(vin) v(vout_h) v(vout_l)
.endc
.end
