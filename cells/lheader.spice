* lheader: the VLOGIC header. An hv PMOS from the VLOGIC pin to the cut logic rail VLC, which
* feeds the controller, its 14 kit inverters and the level shifters' LV input stages; OFF
* (0/VIN, from pdshift) at VIN cuts the rail in power-down. The gate then sits 0.14-0.39 V
* above the source (VIN > VLOGIC at every corner), so the header leaks ~1 pA at ff, 70 C
* with the rail collapsed behind it, against ~190 nA of controller leakage when powered.
* hv: its gate reaches VIN (1.65 V).
* Size: 40 um (8 fingers of 5 um) at L 0.45 um, ~80 ohm at ss, 0 C, 1.14 V: the controller
* draws ~200 fC a 12 MHz cycle (2.9 uW), mostly at the clock edge; the 2 pF MIM decap on VLC
* takes that within ~0.1 V and the header refills it in ~0.2 ns x a few.
* At wake the header charges VLC (decap + logic, ~2.5 pF) in a few ns; the power-on reset on
* VLC (vlcpor) then holds the controller until the rail is up.
* In power-down MNX grounds VLC (~50 ns for the decap), so the rail does not hang half-way on
* the logic's own leakage (at ss, 0 C that would take milliseconds), where the controller's
* gates and the rail detector in vlcpor would draw crossing current from VLC and VIN. It leaks
* only the header's own off current while running.
.subckt lheader VLOGIC VLC OFF GND
XMH VLC OFF VLOGIC VLOGIC sg13_hv_pmos w=40u l=0.45u ng=8
XMNX VLC OFF GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* decap: cap_cmim 36 x 36 um (~2 pF); its Metal5 plate is the GND side, so the plate's own
* parasitic to the substrate is shorted
XCD VLC GND cap_cmim w=36u l=36u
* wire: the rail from the header to the logic block and along the 14 shifters (~300 um of
* Metal2/Metal3, ~0.1 fF/um)
XW_VLC VLC GND cparasitic c=30f
XW_OFF OFF GND cparasitic c=10f
.ends lheader
