* pdshift: the power-down request PD (0/VLOGIC, from the logic domain) shifted into the VIN
* domain: PDH = VIN in power-down. PDH drives the VLOGIC header's gate (off at VIN) and the
* power-on reset (cells/vlcpor.spice), whose hold forces every enable off and PRE on.
* It must work with the header off, so its input stage sits on the VLOGIC pin itself: an
* hv inverter there (an lv one leaks ~1 nA at ff, 70 C; this stage switches once a power-down),
* then an hv cross-coupled latch to VIN as in lvlshift, then two hv inverters as a buffer
* for the header's gate (~80 fF) and the reset logic. No DC path in either state.
* With VLOGIC absent (PD and PDB both low) the latch keeps whatever state it took when VIN
* rose: the power-on reset holds the macro then anyway, since the cut rail is down too.
* Once VLOGIC rises past ~0.9 V, PDB (PD low) flips the latch to PDH = 0.
.subckt pdshift PD VLOGIC VIN GND PDH
* input inverter on the VLOGIC pin (hv: 1.14 V of gate drive at ss, 0 C is enough for an edge
* that only needs to be ~10 ns)
XMNI PDB PD GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPI PDB PD VLOGIC VLOGIC sg13_hv_pmos w=0.3u l=0.4u ng=1
* latch: pull-downs 0.8/0.45 against minimum PMOS (~5x in current at ss), as in lvlshift
XMN1 LB PD GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN2 L PDB GND GND sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 LB L VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
XMP2 L LB VIN VIN sg13_hv_pmos w=0.15u l=0.4u ng=1
* buffer: L (high in power-down) -> PDHB -> PDH; the last stage drives the header gate
* (40 um of hv PMOS, ~80 fF) and ~100 um of wire in a few ns
XMNB1 PDHB L GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPB1 PDHB L VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMNB2 PDH PDHB GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPB2 PDH PDHB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
* wire loads: a compact cell (~8 x 6 um)
XW_PDB PDB GND cparasitic c=0.5f
XW_L L GND cparasitic c=1f
XW_LB LB GND cparasitic c=1f
XW_PDHB PDHB GND cparasitic c=0.5f
.ends pdshift
