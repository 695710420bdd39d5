* ---------------------------------------------------------------------------
* precharge: clock-free hold path of the flying capacitors
* ---------------------------------------------------------------------------
* PRE = 1 (0/VIN, from a lvlshift): C3 held at VIN (B3 -> GND, T3 -> VIN) and C1+C2 in series
* across VIN (B1 -> GND, T2 -> VIN, T1 joined to B2; C1 and C2 in series share charge, not
* voltage: from empty they settle at 2/3 and 1/3 of VIN, and the ring evens them out once running).
* PRE = 0 (running): every path is off although T3 and T2 reach 2*VIN, B1 1.5*VIN, B3 VIN.
* Each T-side PMOS (MPT3, MPT2) has its n-well on M = max(VIN, Tn) from its own maxsel and its
* off-gate G pulled up to M (MPU, gate on PRE); PRE pulls G to GND through two stacked HV NMOS
* (the upper one's gate at VIN), so no device sees more than 2*VIN across two terminals.
* While PRE = 1, MPH (gate on G, now low) ties M to VIN: maxsel's dead zone (T = VIN during
* the hold) is then held, and the wells never float below VIN.
* No DC path in either state: in hold, T3 = T2 = VIN and B1 = B3 = 0; running, every path is
* off (MPT gates and wells at their own M, the B NMOS gates at 0).
* T1-B2 join (MPJ): in the hold R2 is open with every power gate clamped, so without it T1 and B2
* would float and C1, C2 would stay empty. It is the T2 path again with B2 in place of VIN: a
* PMOS with n-well and off-gate on max(T1, B2), which spans 2*VIN in Φ2 (T1 2, B2 0).
* Its gate pull-up and PRE stack are those of the T2 path.
* Entry from RUN, unordered (design review DC5): PRE rises with T1, T2 or T3 still at 2*VIN.
* With PRE at VIN, MPU's gate is at VIN, so it holds G near M while M > VIN + ~0.9 V against a
* weak PRE stack (its lower device 0.15/4 um): G falls only once the B NMOS have grounded the
* ring's bottoms and M has come down, so the gate's stress stays near VIN + 0.9 V in place of
* 2*VIN (pcentry bench, ring frozen: 2.47 V at ff_1v65_70c, from 3.14; stress_pd bench: 1.74 V).
* In Φ3 (B2 at 1.5*VIN) MPJ still turns on: M - VIN = 0.5*VIN is under the release point.
.include maxsel.spice
.subckt precharge PRE VIN GND B1 T1 B2 T2 B3 T3
* ---- C3: T3 to VIN, B3 to GND ----
* MPT3: charges 80 pF from empty to 90 % of VIN in < 2 us at ss 1.40 V 0 C (needs ~60 uA while
* saturated, then a few kohm): 4 um / 0.4 um as two fingers.
XMPT3 T3 G3 VIN M3 sg13_hv_pmos w=4u l=0.4u ng=2
* MNB3: the same current to GND with VIN on its gate (B3 reaches only VIN while running).
XMNB3 B3 PRE GND GND sg13_hv_nmos w=2u l=0.45u ng=1
XMS3 VIN T3 M3 maxsel
* MPU3: off-gate pull-up G3 -> M3 while PRE = 0 (gate at 0, Vsg up to 2*VIN); it tracks M3 on
* the ring's few-ns edges (G3 ~15 fF), and is off in the hold (Vsg = M3 - VIN = 0).
XMPU3 G3 PRE M3 M3 sg13_hv_pmos w=0.3u l=0.4u ng=1
* stacked pull-down of G3: upper device (gate VIN) keeps the lower one's drain below VIN - Vtn
* while G3 sits at 2*VIN; lower device 0.15/4 um: MPU3 outpulls it while M3 > VIN + 0.91-0.98 V
* (DC sweep, ff_1v65_70c to ss_1v40_0c), G3 ~30-150 ns to GND in the hold.
XMNG3A G3 VIN D3 GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNG3B D3 PRE GND GND sg13_hv_nmos w=0.15u l=4u ng=1
* MPH3: holds M3 at VIN while G3 is low (hold); off while running (G3 = M3 >= VIN).
XMPH3 M3 G3 VIN M3 sg13_hv_pmos w=0.3u l=0.4u ng=1
* ---- C1+C2 in series: T2 to VIN, B1 to GND ----
* MPT2: 26.7 pF in series, a third of C3's charge: 2 um / 0.4 um.
XMPT2 T2 G2 VIN M2 sg13_hv_pmos w=2u l=0.4u ng=1
* MNB1: B1 reaches 1.5*VIN while running (Vds <= 2.5 V); 1 um / 0.45 um.
XMNB1 B1 PRE GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMS2 VIN T2 M2 maxsel
XMPU2 G2 PRE M2 M2 sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNG2A G2 VIN D2 GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNG2B D2 PRE GND GND sg13_hv_nmos w=0.15u l=4u ng=1
XMPH2 M2 G2 VIN M2 sg13_hv_pmos w=0.3u l=0.4u ng=1
* wire loads: M and G run ~20 um along the PMOS and its well (~0.1 fF/um), the stack node ~5 um
XW_M3 M3 GND cparasitic c=2f
XW_G3 G3 GND cparasitic c=2f
XW_D3 D3 GND cparasitic c=0.5f
XW_M2 M2 GND cparasitic c=2f
XW_G2 G2 GND cparasitic c=2f
XW_D2 D2 GND cparasitic c=0.5f
* ---- T1 to B2 ----
* MPJ: the 26.7 pF series string's midpoint; in the hold T1 = B2 ~ VIN/2..2VIN/3, so Vsg ~ 0.8-1 V
* only: 4 um / 0.4 um keeps its resistance to ~10-20 kohm (tau < 0.5 us on 26.7 pF).
XMPJ B2 GJ T1 MJ sg13_hv_pmos w=4u l=0.4u ng=2
XMSJ T1 B2 MJ maxsel
XMPUJ GJ PRE MJ MJ sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNGJA GJ VIN DJ GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNGJB DJ PRE GND GND sg13_hv_nmos w=0.15u l=4u ng=1
* No hold device on MJ: neither of its inputs is VIN, and a PMOS from VIN would push charge
* through the selector into T1/B2 whenever both sit below VIN - |Vtp| (the hold, and Φ1).
* In the hold MJ rests within a diode drop of T1 = B2.
XW_MJ MJ GND cparasitic c=2f
XW_GJ GJ GND cparasitic c=2f
XW_DJ DJ GND cparasitic c=0.5f
.ends precharge
