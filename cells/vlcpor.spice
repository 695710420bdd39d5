* ---------------------------------------------------------------------------
* vlcpor: power-on reset and hold on the cut logic rail
* ---------------------------------------------------------------------------
* VLC is the header's output, not the VLOGIC pin. RST_N (0/VLC) to the controller, HOLD
* (0/VIN) to the 14 shifters: held while VLC is down or PDH is high, released 0.54-1.09 us
* after VLC steps up with PDH low (vlcpor bench, t_release_us, VIN 1.40-1.65 V, 0-70 C, every
* corner), RST_N first, HOLD two gate delays later (design review PC3, CR4).
*
*   detector  DETN = 0 once VLC > 0.95-1.12 V, back to 1 below 0.92-1.09 V (vlcpor bench,
*             VIN 1.40-1.65 V, 0-70 C, every corner): under the VLOGIC minimum of 1.14 V, and
*             above 0.9 V falling, so no shifter's LV stage is left half-driven (architecture,
*             section 5). A string of short NMOS on VLC against a string of short PMOS held on;
*             hysteresis by shorting three of the PMOS while GO is low.
*   GO        NOR(DETN, PDH); GOB its inverse.
*   delay     GOB low: MPS opens, starved MPR charges DLY (~110 fF MIM) to VIN, DONEN falls,
*             MPF latches. GOB high: MNR grounds DLY in ~2 ns, HOLD rises at once.
*   outputs   DONE, DONEN2 square DONEN; RST_N an hv inverter on VLC; HOLD two inverters on.
*   current   power-down (VLC = 0): leakage only (pdn bench); running: the detector's strings,
*             47-134 nA from VIN (vlcpor bench, i_run_na).
* Every device is hv: all but RST_N's inverter sit on VIN, and that one's gate comes from VIN.
.subckt vlcpor VLC PDH VIN GND HOLD RST_N
* detector: a string of 10 hv NMOS (0.3/4 um, gates on VLC) against a string of 53 hv PMOS
* (0.3/1 um, gates on GND, held on) from VIN. Short devices in series work near their
* zero-tempco point at the trip: at VLC = 1.0 V the NMOS string's current moves -3 % from 0 to
* 70 C and the PMOS string's -14 %; over the process corners they move -23/+29 % and -17/+19 %.
* The PMOS string's current grows with VIN, which is most of the trip's spread (~0.12 V over
* VIN 1.40-1.65 V).
* pull-up: 53 in series; the first 3 shorted by MD3 while GO is low, so the pull-up is 6 %
* stronger until the rail is up
XMP1 DP1 GND VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP2 DP2 GND DP1 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP3 DP3 GND DP2 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP4 DP4 GND DP3 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP5 DP5 GND DP4 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP6 DP6 GND DP5 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP7 DP7 GND DP6 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP8 DP8 GND DP7 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP9 DP9 GND DP8 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP10 DP10 GND DP9 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP11 DP11 GND DP10 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP12 DP12 GND DP11 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP13 DP13 GND DP12 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP14 DP14 GND DP13 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP15 DP15 GND DP14 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP16 DP16 GND DP15 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP17 DP17 GND DP16 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP18 DP18 GND DP17 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP19 DP19 GND DP18 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP20 DP20 GND DP19 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP21 DP21 GND DP20 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP22 DP22 GND DP21 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP23 DP23 GND DP22 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP24 DP24 GND DP23 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP25 DP25 GND DP24 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP26 DP26 GND DP25 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP27 DP27 GND DP26 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP28 DP28 GND DP27 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP29 DP29 GND DP28 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP30 DP30 GND DP29 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP31 DP31 GND DP30 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP32 DP32 GND DP31 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP33 DP33 GND DP32 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP34 DP34 GND DP33 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP35 DP35 GND DP34 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP36 DP36 GND DP35 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP37 DP37 GND DP36 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP38 DP38 GND DP37 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP39 DP39 GND DP38 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP40 DP40 GND DP39 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP41 DP41 GND DP40 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP42 DP42 GND DP41 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP43 DP43 GND DP42 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP44 DP44 GND DP43 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP45 DP45 GND DP44 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP46 DP46 GND DP45 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP47 DP47 GND DP46 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP48 DP48 GND DP47 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP49 DP49 GND DP48 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP50 DP50 GND DP49 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP51 DP51 GND DP50 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP52 DP52 GND DP51 VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMP53 DETN GND DP52 VIN sg13_hv_pmos w=0.3u l=1u ng=1
* hysteresis switch: on while GO is low, so the string is held at VIN in power-down too
XMD3 DP3 GO VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
* pull-down: 10 in series, gates on VLC: 47-136 nA while running (vlcpor bench)
XMN1 DETN VLC DN1 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN2 DN1 VLC DN2 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN3 DN2 VLC DN3 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN4 DN3 VLC DN4 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN5 DN4 VLC DN5 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN6 DN5 VLC DN6 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN7 DN6 VLC DN7 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN8 DN7 VLC DN8 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN9 DN8 VLC DN9 GND sg13_hv_nmos w=0.3u l=4u ng=1
XMN10 DN9 VLC GND GND sg13_hv_nmos w=0.3u l=4u ng=1
* ~7 fF from each inner node of the NMOS string to GND: with VLC = 0 the string is off and its
* nodes hold only what the caps hold; they take the channel charge at VLC's 5 ns rise and 30 ns
* fall (within 0.25 V of the rails, vlcpor step_excursion_v; 0.63 V without). To GND, so that
* the nodes stay at 0 while VIN ramps and the string need not drain them at the start
XCN1 DN1 GND cap_cmim w=2.2u l=2.2u
XCN2 DN2 GND cap_cmim w=2.2u l=2.2u
XCN3 DN3 GND cap_cmim w=2.2u l=2.2u
XCN4 DN4 GND cap_cmim w=2.2u l=2.2u
XCN5 DN5 GND cap_cmim w=2.2u l=2.2u
XCN6 DN6 GND cap_cmim w=2.2u l=2.2u
XCN7 DN7 GND cap_cmim w=2.2u l=2.2u
XCN8 DN8 GND cap_cmim w=2.2u l=2.2u
XCN9 DN9 GND cap_cmim w=2.2u l=2.2u
* ~5 fF DETN to VIN (Metal5 plate on VIN): takes the strings' channel charge at the VIN
* ramp and at VLC's 5 ns rise and 30 ns fall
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
