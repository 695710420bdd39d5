* ---------------------------------------------------------------------------
* vlcpor bench: cut-rail detector trips, hold and current
* ---------------------------------------------------------------------------
* VIN from {vdd} through 20 ohm, ramped in 1 us. PDH (power-down) follows VIN until 4 us, then
* falls. VLC (the cut rail, an ideal source here) stays at 0 until 4 us, steps to 0.8 V, ramps
* slowly to {vlogic} (5-45 us, ~9 mV/us), holds, and ramps down to 0.3 V (55-125 us).
* Then power-down again (127 us), a release with VLC stepping to {vlogic} in 5 ns as the header
* does (130 us), and an entry with VLC falling in 30 ns as the header's pull-down does (133 us).
* Figures:
*   trip_rise_v  VLC where the detector flips (DETN below VIN/2) on the rising ramp
*   trip_fall_v  VLC where HOLD rises again (above VIN/2) on the falling ramp
*   i_pd_na      VIN current, power-down, VLC = 0 (2-3.5 us)
*   i_run_na     VIN current, VLC at {vlogic}, held released (48-54 us)
*   hold_top_v   highest HOLD while VLC stands at {vlogic} after the slow ramp (50-54 us): near
*                0 once the hold has let go at the least rail the bench is given
*   step_excursion_v  worst excursion of DETN, the NMOS string's inner nodes or the shorted
*                PMOS node outside GND..VIN over the fast release and entry (129-134 us): the
*                strings' channel charge on the detector's nodes
*   t_release_us VLC step to HOLD falling, the fast release
.include cells/vlcpor.spice
VVIN vin_s 0 PWL(0 0 1u {vdd})
RVIN vin_s VIN 20
VPDH PDH 0 PWL(0 0 1u {vdd} 4u {vdd} 4.002u 0 127u 0 127.002u {vdd} 130u {vdd} 130.002u 0
+ 133u 0 133.002u {vdd})
VVLC VLC 0 PWL(0 0 4u 0 5u 0.8 45u {vlogic} 55u {vlogic} 125u 0.3 126u 0 130.002u 0
+ 130.007u {vlogic} 133.002u {vlogic} 133.032u 0)
XDUT VLC PDH VIN 0 HOLD RST_N vlcpor
* HOLD: 14 shifters' hold gates and ~300 um of wire; RST_N: the controller's reset input
CH HOLD 0 30f
CR RST_N 0 5f
.meas tran trip_rise_v FIND v(vlc) WHEN v(xdut.detn)={vdd/2} FALL=1 FROM=5u
.meas tran trip_fall_v FIND v(vlc) WHEN v(hold)={vdd/2} RISE=1 FROM=55u
.meas tran i_pd_avg AVG par('-i(VVIN)') FROM=2u TO=3.5u
.meas tran i_run_avg AVG par('-i(VVIN)') FROM=48u TO=54u
.meas tran i_pd_na PARAM='i_pd_avg*1e9'
.meas tran i_run_na PARAM='i_run_avg*1e9'
.meas tran hold_top_v MAX v(hold) FROM=50u TO=54u
.meas tran detn_hi MAX par('v(xdut.detn)-v(vin)') FROM=129u TO=134u
.meas tran detn_lo MIN v(xdut.detn) FROM=129u TO=134u
.meas tran dn1_hi MAX par('v(xdut.dn1)-v(vin)') FROM=129u TO=134u
.meas tran dn1_lo MIN v(xdut.dn1) FROM=129u TO=134u
.meas tran dn2_hi MAX par('v(xdut.dn2)-v(vin)') FROM=129u TO=134u
.meas tran dn2_lo MIN v(xdut.dn2) FROM=129u TO=134u
.meas tran dn3_hi MAX par('v(xdut.dn3)-v(vin)') FROM=129u TO=134u
.meas tran dn3_lo MIN v(xdut.dn3) FROM=129u TO=134u
.meas tran dn4_hi MAX par('v(xdut.dn4)-v(vin)') FROM=129u TO=134u
.meas tran dn4_lo MIN v(xdut.dn4) FROM=129u TO=134u
.meas tran dn5_hi MAX par('v(xdut.dn5)-v(vin)') FROM=129u TO=134u
.meas tran dn5_lo MIN v(xdut.dn5) FROM=129u TO=134u
.meas tran dn6_hi MAX par('v(xdut.dn6)-v(vin)') FROM=129u TO=134u
.meas tran dn6_lo MIN v(xdut.dn6) FROM=129u TO=134u
.meas tran dn7_hi MAX par('v(xdut.dn7)-v(vin)') FROM=129u TO=134u
.meas tran dn7_lo MIN v(xdut.dn7) FROM=129u TO=134u
.meas tran dn8_hi MAX par('v(xdut.dn8)-v(vin)') FROM=129u TO=134u
.meas tran dn8_lo MIN v(xdut.dn8) FROM=129u TO=134u
.meas tran dn9_hi MAX par('v(xdut.dn9)-v(vin)') FROM=129u TO=134u
.meas tran dn9_lo MIN v(xdut.dn9) FROM=129u TO=134u
.meas tran dp3_hi MAX par('v(xdut.dp3)-v(vin)') FROM=129u TO=134u
.meas tran dp3_lo MIN v(xdut.dp3) FROM=129u TO=134u
.meas tran step_excursion_v PARAM='max(max(max(max(max(max(max(max(max(max(max(detn_hi, dn1_hi), dn2_hi), dn3_hi), dn4_hi), dn5_hi), dn6_hi), dn7_hi), dn8_hi), dn9_hi), dp3_hi), -min(min(min(min(min(min(min(min(min(min(detn_lo, dn1_lo), dn2_lo), dn3_lo), dn4_lo), dn5_lo), dn6_lo), dn7_lo), dn8_lo), dn9_lo), dp3_lo))'
.meas tran t_rel TRIG v(vlc) VAL={vlogic/2} RISE=2 TARG v(hold) VAL={vdd/2} FALL=2
.meas tran t_release_us PARAM='t_rel*1e6'
.tran 10n 134u
.end
