* ---------------------------------------------------------------------------
* lvlshift bench: kit inverter, lvlshift, 50 fF, 4 MHz
* ---------------------------------------------------------------------------
* VIN from {vdd} through 20 ohm (the cell's internal resistance), VLOGIC from {vlogic} through
* 10 ohm. CTL is the logic's active-low output: a 4 MHz square, 2 ns edges, 50 ohm, into a kit
* sg13g2_inv_1 on VLOGIC whose output is IN. Supplies ramp over 1 us with CTL high (OUT low).
* Four periods from 2 us, then CTL held high (OUT low) and then low (OUT high).
* Figures: t_rise_delay_ns / t_fall_delay_ns: CTL edge at VLOGIC/2 to OUT at VIN/2 (OUT rises on
* the falling CTL), the edges counted from 2.2 / 2.3 us, so that an OUT pulse while the supplies
* ramp (this shifter has no hold) is never paired: at ss, 1.65 V, 70 C OUT reaches 0.86 V before
* VLOGIC lifts the latch's NMOS, and the count from 0 paired the wrong edges (-238.91 ns);
* out_ramp_max_v: OUT's highest before 1.9 us; p_uw: mean power into the shifter's VIN and VLOGIC
* pins over two whole periods, load included; p_self_uw: the same less the load's C*VIN^2*f;
* p_inv_uw: the kit inverter; i_static_na: the larger idle current (VIN + VLOGIC pins) of the
* two held states.
* Hold (the macro's VIN-domain power-down and supply-order hold): two more shifters with
* VLOGIC absent (their LV supply and IN at 0) and the hold rising with VIN, one on HOFF (an
* enable's), one on HON (PRE's): hold_off_v, the highest OUT of the first after VIN is up, and
* hold_on_ratio, the lowest OUT of the second over VIN.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/lvlshift.spice
.param vdd=1.55 vlogic=1.2
.param cload=50f fclk=4e6

VVIN vin_s 0 PWL(0 0 1u {vdd})
RVIN vin_s VIN 20
VVL vl_s 0 PWL(0 0 1u {vlogic})
RVL vl_s VL 10
* ammeters: the shifter's own pins and the kit inverter's supply
VAV VIN VIN_C 0
VAL VL VL_C 0
VAI VL VL_I 0

VCTL ctl_s 0 PWL(0 0 1u {vlogic}
+ 2.000u {vlogic} 2.002u 0 2.125u 0 2.127u {vlogic}
+ 2.250u {vlogic} 2.252u 0 2.375u 0 2.377u {vlogic}
+ 2.500u {vlogic} 2.502u 0 2.625u 0 2.627u {vlogic}
+ 2.750u {vlogic} 2.752u 0 2.875u 0 2.877u {vlogic}
+ 3.500u {vlogic} 3.502u 0 4.5u 0)
RCTL ctl_s CTL 50
XINV IN CTL VL_I 0 sg13g2_inv_1
XDUT IN VL_C VIN_C 0 OUT 0 0 lvlshift
CL OUT 0 {cload}
* the hold: a VIN-domain signal that follows VIN's ramp (as the macro's power-on reset does)
VHOLD HOLD 0 PWL(0 0 1u {vdd})
XHF 0 0 VIN 0 OUTF HOLD 0 lvlshift
XHN 0 0 VIN 0 OUTN 0 HOLD lvlshift
CLF OUTF 0 {cload}
CLN OUTN 0 {cload}

.meas tran tr_s TRIG v(CTL) VAL={vlogic/2} FALL=1 TD=2.2u TARG v(OUT) VAL={vdd/2} RISE=1 TD=2.2u
.meas tran tf_s TRIG v(CTL) VAL={vlogic/2} RISE=1 TD=2.3u TARG v(OUT) VAL={vdd/2} FALL=1 TD=2.3u
.meas tran out_ramp_max_v MAX v(OUT) FROM=0 TO=1.9u
.meas tran t_rise_delay_ns PARAM='tr_s*1e9'
.meas tran t_fall_delay_ns PARAM='tf_s*1e9'
.meas tran iv_avg AVG i(VAV) FROM=2.25u TO=2.75u
.meas tran il_avg AVG i(VAL) FROM=2.25u TO=2.75u
.meas tran ii_avg AVG i(VAI) FROM=2.25u TO=2.75u
.meas tran p_uw PARAM='(vdd*iv_avg + vlogic*il_avg)*1e6'
.meas tran p_self_uw PARAM='(vdd*iv_avg + vlogic*il_avg - cload*vdd*vdd*fclk)*1e6'
.meas tran p_inv_uw PARAM='vlogic*ii_avg*1e6'
.meas tran iv_lo AVG i(VAV) FROM=3.3u TO=3.5u
.meas tran il_lo AVG i(VAL) FROM=3.3u TO=3.5u
.meas tran iv_hi AVG i(VAV) FROM=4.3u TO=4.5u
.meas tran il_hi AVG i(VAL) FROM=4.3u TO=4.5u
.meas tran i_static_na PARAM='max(iv_lo+il_lo, iv_hi+il_hi)*1e9'
.meas tran out_hi_v FIND v(OUT) AT=4.4u
.meas tran out_lo_v FIND v(OUT) AT=3.4u
.meas tran hold_off_v MAX v(OUTF) FROM=1.2u TO=4.5u
.meas tran hold_on_min MIN v(OUTN) FROM=1.2u TO=4.5u
.meas tran hold_on_ratio PARAM='hold_on_min/vdd'

.save v(OUTF) v(OUTN) v(CTL) v(IN) v(OUT) i(VAV) i(VAL) i(VAI) v(xdut.d) v(xdut.x) v(xdut.xb) v(xdut.na)
.tran 0.05n 4.5u
.end
