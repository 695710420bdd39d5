# New design failures (pdentry)

| block | failure | cause | fix |
|---|---|---|---|
| precharge | Entering power-down from RUN (PD mid-phase, no ground switches first), PRE pulled the precharge PMOS gates to GND with their wells and sources still near 2 VIN: MPT2 2.62 V gate-drain in Φ3, MPT3 2.27 V in Φ1, MPJ 2.15 V gate-source in Φ2 (stress_pd bench, ff_1v65_70c, no load); with the ring frozen at its phase levels, 3.30 V (pcentry bench) (design review DC5). | The PRE stack under each gate (two 0.3/0.45 um NMOS) outpulled the gate's pull-up MPU at any well level, so the gate fell to GND at once, whatever the ring's nodes were. | The stack's lower device 0.15/4 um: MPU, whose gate PRE brings to VIN, holds each gate near its well while M > VIN + 0.91-0.98 V, so the gate falls only once the B NMOS have grounded the ring's bottoms and M has come down; the entry's gate stress is at most 1.74 V on the stress_pd bench and 2.47 V with the ring frozen (pcentry, ff_1v65_70c); C3 to 90 % in 1.08 / 1.37 / 1.00 us (tt / ss / ff, from 1.08 / 1.37 / 1.00). |
| vlcpor | The cut-rail detector let go of the hold only once VLC fell to 0.33-0.45 V (vlcpor bench, slow ramp; 0.44-0.52 V in the first measurement), while the shifters' LV stages need ~0.9 V: between the two they sit half-driven with the hold not yet on (design review, smaller findings). | A Schmitt trigger whose PMOS stack has its gate on VLC: with VIN - VLC at 0.26-0.5 V near the trip it carries pA to nA, and its feedback PMOS pulled the stack's midpoint to GND, so the falling trip sat far under the rising one. | A long NMOS stack on VLC (0.15/16 um x 2) against a PMOS stack held on (0.15/20 um x 2, gate at GND): VIN rises with the fast corner as the thresholds fall, so the trip stays within ~50 mV over the corners; hysteresis from a third pull-down enabled by GO. Rising 1.017-1.067 V, falling 0.955-1.016 V at the three corners; 40-73 nA from VIN while running, 0.002-0.064 nA in power-down. |
| vlcpor | Trial: hysteresis from a long feedback PMOS (0.15/160-300 um, gate on GO) onto DETN read 0.1-0.17 V and moved with the ramp's rate. | Its gate capacitance (~100 fF) hung on DETN, a node carried by tens of nA: the trip lagged the ramp. | The feedback is a third pull-down whose long device has its gate on VLC (driven) and only a short enable device (0.15/0.45 um, gate GO) on DETN. |
| vlcpor | Trial: an always-on source follower from VIN onto the NMOS stack's midpoint (the Schmitt's feedback device with its gate on VIN) raised the trip to 0.93-0.97 V but drew 0.6-9 uA while running and spread the falling trip over 0.61-0.86 V. | The follower conducts whenever VLC is up. | Not used (row above). |
| lvlshift (bench) | The turn-on delay read -238.91 ns at ss, 1.65 V, 70 C (crossings). | The bench's pairing: this shifter has no hold, and while the supplies ramp OUT pulses to 0.86 V before VLOGIC lifts the latch's NMOS, so counting edges from 0 paired a CTL edge with an earlier OUT edge. | Edges counted from 2.2 / 2.3 us; out_ramp_max_v reports the pulse: 11.09 ns there. |
| lvlshift | nonoverlap read 1.77 ns at ff_1v65_70c (INa opens, G2 closes) against the architecture's 2 ns. | The dead time (7.83 ns at ff) barely outlasts the in switch's turn-off there. | A minimum MOS load on D (0.15/0.45 um): dead time 9.06 / 11.02 / 15.72 ns (ff / tt / ss); nonoverlap 2.99 ns at ff_1v65_70c. |
