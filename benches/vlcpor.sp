* ---------------------------------------------------------------------------
* vlcpor bench: cut-rail detector trips, hold and current
* ---------------------------------------------------------------------------
* VIN from {vdd} through 20 ohm, ramped in 1 us. PDH (power-down) follows VIN until 4 us, then
* falls. VLC (the cut rail, an ideal source here) stays at 0 until 4 us, steps to 0.8 V, ramps
* slowly to {vlogic} (5-45 us, ~9 mV/us), holds, and ramps down to 0.3 V (55-125 us).
* Figures:
*   trip_rise_v  VLC where the detector flips (DETN below VIN/2) on the rising ramp
*   trip_fall_v  VLC where HOLD rises again (above VIN/2) on the falling ramp
*   i_pd_na      VIN current, power-down, VLC = 0 (2-3.5 us)
*   i_run_na     VIN current, VLC at {vlogic}, held released (48-54 us)
.include cells/vlcpor.spice
VVIN vin_s 0 PWL(0 0 1u {vdd})
RVIN vin_s VIN 20
VPDH PDH 0 PWL(0 0 1u {vdd} 4u {vdd} 4.002u 0)
VVLC VLC 0 PWL(0 0 4u 0 5u 0.8 45u {vlogic} 55u {vlogic} 125u 0.3 126u 0)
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
.tran 10n 126u
.end
