* ---------------------------------------------------------------------------
* lvlshift: VLOGIC to VIN level shifter with dead time
* ---------------------------------------------------------------------------
* IN (0/VLOGIC, from a kit inverter) -> LV inverter -> HV cross-coupled PMOS latch (X follows
* IN, XB its inverse) -> OUT = X AND D, where D is X delayed on its rising edge only: OUT rises
* about 10 ns after IN (turn-on: the dead time) and falls with X at once (turn-off).
* The delay is a starved charge of D through a long hv PMOS (gate at GND) in series with the
* switch MPD: ss/ff delay ratio 1.8 (14.3/7.8 ns), where an rhigh RC gives 2.1 (14.2/6.8 ns
* for 9.6 at tt: -2300 ppm/K, +-25 % over the res corners) and its distributed capacitance
* costs 2.5x the charge a cycle.
* No DC path in either state: every node rests at a rail (latch, D, NA, OUT).
* Hold (VIN domain, from the power-on reset vlcpor): HOFF = VIN pulls X low (OUT off), HON =
* VIN pulls XB low (OUT on, after the dead time); the enables' shifters take the hold on HOFF,
* PRE's on HON, and the unused input is tied to GND. The hold works with VLOGIC absent (IN and
* INB both low leave the latch to it alone). It is asserted only while the controller is in
* reset or unpowered, when the enables' IN are low and PRE's is high, so it never fights the
* input beyond the controller's reset delay (~1 ns). Each hold NMOS adds ~0.3 fF to X or XB.
* Budget: ~0.2 uW a shifter at 4 MHz besides the load's own C*VIN^2*f, so every device not on
* the turn-off path is at or near the kit's minimum width (0.15 um).
.subckt lvlshift IN VLOGIC VIN GND OUT HOFF HON
* LV input inverter on VLOGIC (in the macro, the header's cut rail VLC): drives one HV NMOS gate (~2 fF), near-minimum devices.
XMNI INB IN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI INB IN VLOGIC VLOGIC sg13_lv_pmos w=0.45u l=0.13u ng=1
* HV latch. The pull-downs see only VLOGIC on their gates (~0.4 V overdrive at ss, 0 C, 1.14 V)
* against PMOS with the full VIN, so NMOS 0.8/0.45 against PMOS 0.15/0.4: about 5x in current
* at ss. Contention charge scales with the X/XB capacitance, not with the PMOS size, so the
* PMOS are minimum for the least load on X and XB.
XMN1 XB IN GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN2 X INB GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 XB X VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMP2 X XB VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
* hold devices: 0.3/0.45 um against the minimum latch PMOS, ~10x in current
XMHF X HOFF GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMHN XB HON GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* Delay: XB low (X high) opens MPD and D charges through MPR (0.15/6.5, gate at GND, a fraction
* of a uA into a few fF); XB high resets D at once through MND, well within the >= 83 ns that a
* switch stays off. MPR's length sets the dead time, with the fixed gate delays: 9.7 ns at tt,
* 7.8 ns at ff 1.65 V 70 C, 14.3 ns at ss 1.40 V 0 C: the slowest switch (in class) lets go
* ~8 ns after its enable falls at tt, and the dead time leaves >= 2 ns after it (nonoverlap
* bench); each phase keeps ~68-75 ns of conduction.
XMPD DR XB VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMPR D GND DR VIN sg13_hv_pmos w=0.15u l=6.5u ng=1
XMND D XB GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
* NAND(X, D): minimum D-side devices (D ramps slowly; small devices draw little crossing
* current and load D least); the X side is 0.3 um so that the turn-off edge passes at once.
XMNA1 NA D NS GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMNA2 NS X GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPA1 NA D VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMPA2 NA X VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
* MCD: MOS load on D, +1.2-1.4 ns of dead time (lvlshift bench: 9.06 / 11.02 / 15.72 ns at
* ff_1v65_70c / tt / ss_1v40_0c, from 7.83 / 9.67 / 14.33), so the in switch's turn-off at ff
* leaves >= 2 ns (nonoverlap bench)
XMCD GND D GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
* Output inverter into 20-60 fF (a local inverter, two HV gates, ~150 um of wire): NMOS
* 0.8 um for a fast turn-off edge (~1 ns into 50 fF); PMOS 0.6 um, since the turn-on edge
* comes after the dead time anyway and the bsw's own inverter squares it.
XMNO OUT NA GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMPO OUT NA VIN VIN sg13_hv_pmos w=0.6u l=0.4u ng=1
* wire loads: a compact cell (~8 x 6 um), each net ~5-10 um of Metal1/Metal2 (~0.1 fF/um)
XW_INB INB GND cparasitic c=0.5f
XW_X X GND cparasitic c=1f
XW_XB XB GND cparasitic c=1f
XW_DR DR GND cparasitic c=0.3f
XW_D D GND cparasitic c=0.5f
XW_NA NA GND cparasitic c=0.5f
XW_NS NS GND cparasitic c=0.2f
.ends lvlshift
