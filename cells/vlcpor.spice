* vlcpor: the VIN-domain power-on reset on the cut logic rail VLC (the header's output, not the
* VLOGIC pin). It holds the controller's reset RST_N low and the level shifters' hold HOLD high
* while VLC is below its working level or PDH (power-down) is high, and lets go only ~0.3 us
* after VLC is up and PDH is low: RST_N rises first, HOLD falls two gate delays later, so the
* controller always starts from reset and the shifters follow it only then (design review PC3,
* CR4). No bias current: every node rests at a rail; the detector is an inverter threshold.
*
*   detector  a Schmitt trigger from VIN on VLC: DETN = 0 once VLC > 0.87-0.91 V, back to 1
*             below 0.44-0.52 V (tt/ss/ff, where VLOGIC is 1.14-1.26 V); the hysteresis keeps
*             the controller's supply edges on VLC (~0.1 V) from reaching the reset.
*   GO        = NOR(DETN, PDH); GOB its inverse.
*   delay     GOB low opens MPS and a starved long hv PMOS (MPR, gate at GND) charges DLY
*             (~100 fF of MIM) to VIN; the inverter on DLY gives DONEN; once DONEN is low MPF
*             latches DLY at VIN. GOB high (rail down or power-down) opens MPS and MNR grounds
*             DLY within ~2 ns, so HOLD rises at once.
*   outputs   DONEN squared by two inverters (DONE, DONEN2); RST_N = an hv inverter on VLC
*             of DONEN2 (0/VLC: the controller's level), low whenever the rail is up and the
*             delay has not run out; HOLD = DONEN2 through two more inverters (14 shifters'
*             hold gates and ~300 um of wire), so it falls after RST_N rises.
*   measured  (block alone, VLOGIC ramped 5 us after VIN) VLC at 0.9 V to RST_N high:
*             0.54 us at ss_1v40_0c, 0.38 at tt, 0.32 at ff_1v65_70c; HOLD falls 0.4 ns after
*             RST_N rises; PDH to HOLD high 10 ns at ss.
* Static current: ~0.1 nA in power-down at ff, 70 C (VLC = 0: the detector's NMOS stack off,
* every other node at a rail). While running, VLC at 1.26 V and VIN at 1.65 V leave the
* detector's long PMOS stack 0.39 V of gate drive: ~0.2 nA from VIN at ff.
* Every device is hv: all but RST_N's inverter sit on VIN, and that one's gate comes from VIN.
.subckt vlcpor VLC PDH VIN GND HOLD RST_N
* detector: NMOS stack 0.3/0.45 (gate VLC) against a long PMOS stack 0.15/3 (its gate drive
* while running is only VIN - VLC = 0.14-0.39 V: 0.2 nA at ff, where 0.3/0.4 drew 20 nA); the
* feedback NMOS MD3 (0.15/1, VIN to the NMOS midpoint while DETN is high) sets the rising trip
* (0.87-0.91 V), the weak feedback PMOS MD6 (0.15/4, PMOS midpoint to GND while DETN is low)
* the falling one (0.44-0.52 V). Trips from a slow ramp of VLC at tt, ss_1v40_0c, ff_1v65_70c.
XMD1 DP VLC VIN VIN sg13_hv_pmos w=0.15u l=3u ng=1
XMD2 DETN VLC DP VIN sg13_hv_pmos w=0.15u l=3u ng=1
XMD4 DETN VLC DN GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMD5 DN VLC GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMD3 DN DETN VIN GND sg13_hv_nmos w=0.15u l=1u ng=1
XMD6 DP DETN GND VIN sg13_hv_pmos w=0.15u l=4u ng=1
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
XW_DN DN GND cparasitic c=0.3f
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
