pitsplit_ctrl power: synthesised sg13g2 netlist in transistors, RUN at 12 MHz
* d_cosim draws no supply current, so the logic's power is taken here from its netlist
* (build/logic/pitsplit_ctrl.spice, `make netlist`) on the kit's cells at the run's corner.
* Figures:
*   run_ok          1 if ready rose and the ring ran (three G enables seen) in the power window
*   p_logic_uw      mean power from VLOGIC over 4 whole 250 ns periods in RUN: the netlist and
*                   the 14 kit inverters that its enables drive (the budget's "logic + kit
*                   inverters" line, architecture section 7)
*   p_ctrl_uw       the same for the netlist alone
* The run ends with the power window (2.32 us). The controller's leakage in power-down is taken
* in the macro's own power-down run (benches/whole.py pdn: this netlist behind the header).
* The clock buffer and the ready pin's inverter sit on their own supply: they are the bench's.
.include $ROOT/build/logic/pitsplit_ctrl.spice

.param tck=83.3333n
* Logic supply from {vlogic} through 10 ohm, ramped. The netlist and the 14 inverters each have
* their own source and 10 ohm, so that each current is read from its own source; at a few uA the
* 10 ohm drop is ~10 uV, so two sources read the same as one.
Vlogic_c vlc 0 pwl(0 0 100n {vlogic})
Rlogic_c vlc vdd_ctrl 10
Vlogic_i vli 0 pwl(0 0 100n {vlogic})
Rlogic_i vli vdd_inv 10
* Rail capacitance: ~300 um of VDD/VSS rail over the ~35 um block and its n-wells; the inverters'
* rails along the level shifters.
Xw_vdd_ctrl vdd_ctrl 0 cparasitic c=100f
Xw_vdd_inv vdd_inv 0 cparasitic c=50f
* The bench's own supply for the clock buffer and the ready load.
Vbench vb 0 pwl(0 0 100n {vlogic})

* 12 MHz clock, 2 ns edges, 50 ohm, into a kit buffer; 28 cycles (to ~2.35 us, past the run's end).
Vck cka 0 pulse(0 {vlogic} 20n 2n 2n {tck/2-2n} {tck} 28)
Rck cka ckb 50
Xckbuf clk ckb vb 0 sg13g2_buf_1
Xw_clk clk 0 cparasitic c=3f
* rst_n released at 150 ns, 2 ns edge, 50 ohm; pd stays low.
Vrst rsta 0 pwl(0 0 150n 0 152n {vlogic})
Rrst rsta rst_n 50
Vpd pda 0 0
Rpd pda pd 50
Xw_rst rst_n 0 cparasitic c=2f
Xw_pd pd 0 cparasitic c=2f

* Port order: clk rst_n pd en_g_n_0..2 en_r_n_0..2 en_in_n_0..1 en_l_n_0..1 en_h_n_0..2 pre_n
* ready VDD VSS
Xctrl clk rst_n pd eg1 eg2 eg3 er1 er2 er3 eina einb ela elb eh1 eh2 eh3 epre ready vdd_ctrl 0
+ pitsplit_ctrl

* Output wires (~20 um of Metal2 each to its inverter at the level shifter), the 14 kit
* inverters, and ~5 fF on each inverter's output: a level shifter's input and its wire.
Xw_eg1 eg1 0 cparasitic c=2f
Xw_eg2 eg2 0 cparasitic c=2f
Xw_eg3 eg3 0 cparasitic c=2f
Xw_er1 er1 0 cparasitic c=2f
Xw_er2 er2 0 cparasitic c=2f
Xw_er3 er3 0 cparasitic c=2f
Xw_eina eina 0 cparasitic c=2f
Xw_einb einb 0 cparasitic c=2f
Xw_ela ela 0 cparasitic c=2f
Xw_elb elb 0 cparasitic c=2f
Xw_eh1 eh1 0 cparasitic c=2f
Xw_eh2 eh2 0 cparasitic c=2f
Xw_eh3 eh3 0 cparasitic c=2f
Xw_epre epre 0 cparasitic c=2f
Xw_ready ready 0 cparasitic c=2f
Xi_g1 g1 eg1 vdd_inv 0 sg13g2_inv_1
Xi_g2 g2 eg2 vdd_inv 0 sg13g2_inv_1
Xi_g3 g3 eg3 vdd_inv 0 sg13g2_inv_1
Xi_r1 r1 er1 vdd_inv 0 sg13g2_inv_1
Xi_r2 r2 er2 vdd_inv 0 sg13g2_inv_1
Xi_r3 r3 er3 vdd_inv 0 sg13g2_inv_1
Xi_ina ina eina vdd_inv 0 sg13g2_inv_1
Xi_inb inb einb vdd_inv 0 sg13g2_inv_1
Xi_la la ela vdd_inv 0 sg13g2_inv_1
Xi_lb lb elb vdd_inv 0 sg13g2_inv_1
Xi_h1 h1 eh1 vdd_inv 0 sg13g2_inv_1
Xi_h2 h2 eh2 vdd_inv 0 sg13g2_inv_1
Xi_h3 h3 eh3 vdd_inv 0 sg13g2_inv_1
Xi_pre pre epre vdd_inv 0 sg13g2_inv_1
Xi_rdy rdyb ready vb 0 sg13g2_inv_1
Xl_g1 g1 0 cparasitic c=5f
Xl_g2 g2 0 cparasitic c=5f
Xl_g3 g3 0 cparasitic c=5f
Xl_r1 r1 0 cparasitic c=5f
Xl_r2 r2 0 cparasitic c=5f
Xl_r3 r3 0 cparasitic c=5f
Xl_ina ina 0 cparasitic c=5f
Xl_inb inb 0 cparasitic c=5f
Xl_la la 0 cparasitic c=5f
Xl_lb lb 0 cparasitic c=5f
Xl_h1 h1 0 cparasitic c=5f
Xl_h2 h2 0 cparasitic c=5f
Xl_h3 h3 0 cparasitic c=5f
Xl_pre pre 0 cparasitic c=5f
Xl_rdy rdyb 0 cparasitic c=5f

.csparam tck={tck}
.csparam vth={vlogic/2}
.control
set noaskquit
save vlc vli vlogic_c#branch vlogic_i#branch ready g1 g2 g3 clk
* 0.1 ns max step: with 0.5 ns the run stopped with 'timestep too small' at a clock edge.
tran 0.05n 2320n 0 0.1n uic
let vth = vth
let tck = tck
define win(t1, t2) (time ge t1) & (time le t2)
define wmax(x, t1, t2) vecmax(x * win(t1, t2) - (1 - win(t1, t2)) * 100)
define wmin(x, t1, t2) vecmin(x * win(t1, t2) + (1 - win(t1, t2)) * 100)
define trise(x, t0) vecmin(time + ((x le vth) | (time lt t0)) * 1)

* ---- RUN: 4 periods of 250 ns (12 clock cycles) from 1.3 us.
* A window's mean is the integral of the masked vector at the end, over the window's length.
let t1 = 1300n
let t2 = t1 + 12 * tck
let trdy = trise(v(ready), 150n)
let ring = 1
if wmax(v(g1), t1, t2) < vth | wmax(v(g2), t1, t2) < vth | wmax(v(g3), t1, t2) < vth
  let ring = 0
end
let tend = vecmax(time)
if tend >= t2 & trdy < t1 & ring = 1
  echo "run_ok = 1"
  let p_ctrl = - v(vlc) * vlogic_c#branch
  let p_inv = - v(vli) * vlogic_i#branch
  let e_ctrl = integ(p_ctrl * win(t1, t2))
  let e_inv = integ(p_inv * win(t1, t2))
  let n = length(e_ctrl) - 1
  let p_ctrl_uw = 1e6 * e_ctrl[n] / (t2 - t1)
  let p_logic_uw = p_ctrl_uw + 1e6 * e_inv[n] / (t2 - t1)
  echo "p_logic_uw = $&p_logic_uw"
  echo "p_ctrl_uw = $&p_ctrl_uw"
else
  echo "run_ok = 0"
end
.endc
.end
