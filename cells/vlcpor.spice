* ---------------------------------------------------------------------------
* vlcpor: power-on reset and hold on the cut logic rail
* ---------------------------------------------------------------------------
* VLC is the header's output, not the VLOGIC pin. RST_N (0/VLC) to the controller, HOLD
* (0/VIN) to the 14 shifters: held while VLC is down or PDH is high, released 0.43-0.85 us
* after VLC steps up with PDH low (vlcpor bench, t_release_us, ff_1v65_70c to ss_1v40_0c),
* RST_N first, HOLD two gate delays later (design review PC3, CR4).
*
*   detector  DETN = 0 once VLC > 1.00-1.06 V, back to 1 below 0.94-1.01 V (vlcpor bench,
*             ff_1v65_70c to ss_1v40_0c): above the VLOGIC minimum of 1.14 V less ~80 mV, and
*             above 0.9 V falling, so no shifter's LV stage is left half-driven (architecture,
*             section 5). One long NMOS on VLC against a PMOS pair held on; hysteresis by
*             shorting the upper PMOS while GO is low. Every node is held with VLC = 0.
*   GO        NOR(DETN, PDH); GOB its inverse.
*   delay     GOB low: MPS opens, starved MPR charges DLY (~110 fF MIM) to VIN, DONEN falls,
*             MPF latches. GOB high: MNR grounds DLY in ~2 ns, HOLD rises at once.
*   outputs   DONE, DONEN2 square DONEN; RST_N an hv inverter on VLC; HOLD two inverters on.
*   current   power-down (VLC = 0): leakage only (pdn bench); running: the detector's PMOS
*             pair, ~60 nA at ff_1v65_70c, ~33 nA at ss_1v40_0c (vlcpor bench).
* Every device is hv: all but RST_N's inverter sit on VIN, and that one's gate comes from VIN.
.subckt vlcpor VLC PDH VIN GND HOLD RST_N
* detector: one long NMOS on VLC against a long PMOS pair held on (gate at GND): 33-60 nA
* while running, none in power-down. VIN rises with the fast corner as the thresholds fall,
* so the trip moves ~65 mV over the corners (vlcpor bench). No node between two devices that
* are off together: with VLC = 0 the PMOS pair holds DP and DETN at VIN (a stack on VLC
* floated there and read 6.67 V at the power-down release: stress_wake, ff_1v65_70c)
* pull-up: 40 um always in, 8 um shorted by MD3 while GO is low, so the pull-up is 1.2x
* stronger until the rail is up and the falling trip sits ~60 mV under the rising one
XMD1 DP GND VIN VIN sg13_hv_pmos w=0.15u l=8u ng=1
XMD2 DETN GND DP VIN sg13_hv_pmos w=0.15u l=40u ng=1
* hysteresis switch: on while GO is low, so DP is held at VIN in power-down too
XMD3 DP GO VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
* pull-down: one device, no inner node; 26 um: rising trip 1.064 V at ss_1v40_0c (vlcpor)
XMD4 DETN VLC GND GND sg13_hv_nmos w=0.15u l=26u ng=1
* ~5 fF DETN to VIN (Metal5 plate on VIN): takes the long devices' channel charge at the VIN
* ramp and at VLC's 5 ns rise and 30 ns fall: DETN within 0.22 V of the rails (vlcpor,
* step_excursion_v, ff_1v65_70c); on the bench it moves the trips 4-8 mV outward and the
* release 0.02-0.11 us later (vlcpor, ff_1v65_70c to ss_1v40_0c)
XCD DETN VIN cap_cmim w=1.8u l=1.8u
* GO = NOR(DETN, PDH), GOB = not GO
XMG1 GOP DETN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMG2 GO PDH GOP VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMG3 GO DETN GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMG4 GO PDH GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMG5 GOB GO VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMG6 GOB GO GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* delay: MPS switch, MPR starved charge (0.15/10 um into ~110 fF),
* MNR reset, MPF latch once done
XMPS DR GOB VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMPR DLY GND DR VIN sg13_hv_pmos w=0.15u l=10u ng=1
XMNR DLY GOB GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPF DLY DONEN DR VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XCDLY DLY GND cap_cmim w=8.5u l=8.5u
* DONEN = not DLY (minimum devices: DLY crosses the threshold in ~30 ns, so the crossing
* current lasts that long once a wake), then DONE and DONEN2 square the edge, so that RST_N
* (threshold ~VLC/2) and HOLD (~VIN/2) see the same sharp edge in a fixed order
XMI1 DONEN DLY VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMI2 DONEN DLY GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMI3 DONE DONEN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMI4 DONE DONEN GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMI5 DONEN2 DONE VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMI6 DONEN2 DONE GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* RST_N = not DONEN2 on the cut rail: one stage after DONEN2
XMR1 RST_N DONEN2 VLC VLC sg13_hv_pmos w=0.6u l=0.4u ng=1
XMR2 RST_N DONEN2 GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
* HOLD = DONEN2 through two more inverters, so that it falls two stages after RST_N rises;
* the last drives 14 hold gates of 0.3/0.45 um and ~300 um of wire
XMH1 HOLDB DONEN2 VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMH2 HOLDB DONEN2 GND GND sg13_hv_nmos w=0.15u l=0.45u ng=1
XMH3 HOLD HOLDB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMH4 HOLD HOLDB GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1
* wire loads: a compact cell (~15 x 10 um)
XW_DP DP GND cparasitic c=0.3f
XW_DETN DETN GND cparasitic c=1f
XW_GOP GOP GND cparasitic c=0.2f
XW_GO GO GND cparasitic c=0.5f
XW_GOB GOB GND cparasitic c=0.5f
XW_DR DR GND cparasitic c=0.3f
XW_DLY DLY GND cparasitic c=1f
XW_DONEN DONEN GND cparasitic c=1f
XW_DONE DONE GND cparasitic c=0.5f
XW_DONEN2 DONEN2 GND cparasitic c=0.5f
XW_HOLDB HOLDB GND cparasitic c=0.5f
XW_RST RST_N GND cparasitic c=5f
.ends vlcpor
