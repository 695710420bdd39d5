pitsplit_ctrl smoke test: reset state, wake order, phases, power-down (d_cosim, Verilator)
* The controller runs in d_cosim (benches/ctrl_cosim.inc, built by `make cosim`); every output
* drives a kit inverter on VLOGIC, as in the top level, and the enables are read at the inverters
* (active high there). Figures:
*   reset_ok        1 if in reset every enable is off, PRE is on and ready is low
*   pre_cycles      clock cycles from the release of rst_n to the end of PRE (2 to synchronise + 8)
*   refresh_cycles  cycles from the end of PRE to ready (the bootstrap refresh): 4
*   wake_off        1 if no enable rose from the release to the end of PRE, and in the refresh
*                   none but the ground switches G1-G3 and R2 (which joins T1 to B2 there)
*   ready_ns        from the release of rst_n to ready
*   phase_ok        1 if six phases after ready match the schedule (PHI1, PHI2, PHI3 twice)
*   pd_ok           1 if pd, with the clock stopped, turns every enable off and PRE on
*   pd_off_ns       from pd to the last enable off
*   ready2_ns       from the release of pd (clock restarted) to ready
.include $ROOT/benches/ctrl_cosim.inc

.param tck=83.3333n
* Logic supply from {vlogic} through 10 ohm, ramped so that nothing relies on an operating point.
Vlogic vlsrc 0 pwl(0 0 100n {vlogic})
Rlogic vlsrc vl 10

* 12 MHz clock, 2 ns edges, 50 ohm, into a kit buffer. Two pulse trains in series: the first
* stops (low) before power-down, the second restarts it after pd is released.
Vck1 ckm 0 pulse(0 {vlogic} 20n 2n 2n {tck/2-2n} {tck} 23)
Vck2 cka ckm pulse(0 {vlogic} 2450n 2n 2n {tck/2-2n} {tck})
Rck cka ckb 50
Xckbuf clk ckb vl 0 sg13g2_buf_1
* rst_n released at 300 ns; pd high from 2100 ns to 2400 ns. 2 ns edges, 50 ohm each.
Vrst rsta 0 pwl(0 0 300n 0 302n {vlogic})
Rrst rsta rst_n 50
Vpd pda 0 pwl(0 0 2100n 0 2102n {vlogic} 2400n {vlogic} 2402n 0)
Rpd pda pd 50
* Wire from the clock buffer to the controller (~20 um of Metal2), input pins' wires.
Xw_clk clk 0 cparasitic c=3f
Xw_rst rst_n 0 cparasitic c=2f
Xw_pd pd 0 cparasitic c=2f

Xctrl clk rst_n pd eg1 eg2 eg3 er1 er2 er3 eina einb ela elb eh1 eh2 eh3 epre ready vl 0 ctrl_cosim

* One kit inverter per output, as in the top level (it makes the enables active high for the
* level shifters). Each inverter's output carries ~5 fF: a level shifter's input and its wire.
Xi_g1 g1 eg1 vl 0 sg13g2_inv_1
Xi_g2 g2 eg2 vl 0 sg13g2_inv_1
Xi_g3 g3 eg3 vl 0 sg13g2_inv_1
Xi_r1 r1 er1 vl 0 sg13g2_inv_1
Xi_r2 r2 er2 vl 0 sg13g2_inv_1
Xi_r3 r3 er3 vl 0 sg13g2_inv_1
Xi_ina ina eina vl 0 sg13g2_inv_1
Xi_inb inb einb vl 0 sg13g2_inv_1
Xi_la la ela vl 0 sg13g2_inv_1
Xi_lb lb elb vl 0 sg13g2_inv_1
Xi_h1 h1 eh1 vl 0 sg13g2_inv_1
Xi_h2 h2 eh2 vl 0 sg13g2_inv_1
Xi_h3 h3 eh3 vl 0 sg13g2_inv_1
Xi_pre pre epre vl 0 sg13g2_inv_1
Xi_rdy rdyb ready vl 0 sg13g2_inv_1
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
save g1 g2 g3 r1 r2 r3 ina inb la lb h1 h2 h3 pre ready clk
tran 0.1n 3800n uic
let vth = vth
let tck = tck
* Window [t1, t2] as a 0/1 vector; a node's max and min over it. No meas: a failed meas would
* print nothing new and leave a stale value, and every printed "name = value" is a figure.
define win(t1, t2) (time ge t1) & (time le t2)
define wmax(x, t1, t2) vecmax(x * win(t1, t2) - (1 - win(t1, t2)) * 100)
define wmin(x, t1, t2) vecmin(x * win(t1, t2) + (1 - win(t1, t2)) * 100)
* First time after t0 that x is above (rise) or below (fall) the threshold; 1 s if never.
define trise(x, t0) vecmin(time + ((x le vth) | (time lt t0)) * 1)
define tfall(x, t0) vecmin(time + ((x ge vth) | (time lt t0)) * 1)

* The 13 switch enables, and the expected enables in PHI1, PHI2, PHI3 (1 = on) in their order.
set ens = ( g1 g2 g3 r1 r2 r3 ina inb la lb h1 h2 h3 )
set ph1 = ( 1 0 0 0 1 1 1 0 1 0 1 0 0 )
set ph2 = ( 0 1 0 1 0 1 0 0 0 1 0 1 0 )
set ph3 = ( 0 0 1 1 1 0 0 1 0 0 0 0 1 )
* (ngspice word lists index from 1)

* ---- reset state over 200..300 ns (supply up, rst_n low until 300 ns, clock running)
let bad = 0
foreach e $ens
  if wmax(v($e), 200n, 300n) > vth
    let bad = bad + 1
  end
end
if wmin(v(pre), 200n, 300n) < vth
  let bad = bad + 1
end
if wmax(v(ready), 200n, 300n) > vth
  let bad = bad + 1
end
if bad = 0
  echo "reset_ok = 1"
else
  echo "reset_ok = 0"
end

* ---- wake order: end of PRE (pre_n rises, the inverter's output falls), then ready
let trel = 301n
let tpre = tfall(v(pre), trel)
let trdy = trise(v(ready), trel)
if tpre < 2000n & trdy < 2000n & trdy > tpre
  let pre_cycles = (tpre - trel) / tck
  let refresh_cycles = (trdy - tpre) / tck
  let ready_ns = (trdy - trel) * 1e9
  echo "pre_cycles = $&pre_cycles"
  echo "refresh_cycles = $&refresh_cycles"
  echo "ready_ns = $&ready_ns"
  * no enable may rise from the release to the end of PRECHARGE, and in the REFRESH none but
  * G1-G3 and R2 (the refresh grounds every B node so that each Cb charges, R2's through T1)
  let bad = 0
  foreach e $ens
    if wmax(v($e), trel, tpre - 0.1n) > vth
      let bad = bad + 1
    end
  end
  foreach e r1 r3 ina inb la lb h1 h2 h3
    if wmax(v($e), tpre, trdy - 0.1n) > vth
      let bad = bad + 1
    end
  end
  if bad = 0
    echo "wake_off = 1"
  else
    echo "wake_off = 0"
  end

  * ---- six phases after ready, each checked over its middle 60 ns
  let bad = 0
  let k = 0
  while k < 6
    let t1 = trdy + k * tck + 12n
    let t2 = t1 + 60n
    let ph = k - 3 * floor(k / 3)
    if ph = 0
      set want = ( $ph1 )
    end
    if ph = 1
      set want = ( $ph2 )
    end
    if ph = 2
      set want = ( $ph3 )
    end
    let j = 1
    foreach e $ens
      let wj = $want[$&j]
      if wj = 1 & wmin(v($e), t1, t2) < vth
        let bad = bad + 1
      end
      if wj = 0 & wmax(v($e), t1, t2) > vth
        let bad = bad + 1
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if bad = 0
    echo "phase_ok = 1"
  else
    echo "phase_ok = 0"
  end
else
  echo "wake: no end of PRE or no ready found"
end

* ---- power-down with the clock stopped (last clock edge ~1.9 us, pd at 2.1 us)
let tpd = 2101n
let bad = 0
foreach e $ens
  if wmax(v($e), tpd + 20n, 2400n) > vth
    let bad = bad + 1
  end
end
if wmin(v(pre), tpd + 20n, 2400n) < vth
  let bad = bad + 1
end
if wmax(v(ready), tpd + 20n, 2400n) > vth
  let bad = bad + 1
end
if wmax(v(clk), 2000n, 2400n) > vth
  let bad = bad + 1
end
if bad = 0
  echo "pd_ok = 1"
else
  echo "pd_ok = 0"
end
* the last enable to turn off after pd
let toff = 0
foreach e $ens
  if wmax(v($e), tpd - 5n, tpd) > vth
    let te = tfall(v($e), tpd - 5n)
    if te > toff
      let toff = te
    end
  end
end
if toff > tpd & toff < 2400n
  let pd_off_ns = (toff - tpd) * 1e9
  echo "pd_off_ns = $&pd_off_ns"
else
  echo "pd: no enable was on at pd"
end
let trdy2 = trise(v(ready), 2401n)
if trdy2 < 3800n
  let ready2_ns = (trdy2 - 2401n) * 1e9
  echo "ready2_ns = $&ready2_ns"
end
.endc
.end
