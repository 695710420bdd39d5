* hsw_iso: the layout proof of one h-class power switch in its own isolated p-well (a test cell,
* not a block of the product; its layout is layout/hsw_iso.py).
* MS: the h power NMOS, bulk on its isolated p-well W (first h size, the bsw redesign sets the
*     final one).
* MD: a driver NMOS on the substrate beside the well (gate pull-down, EN high pulls G to GND).
* XISO: the kit's isolbox drawn around MS: W the p-well (isosub), NI its NWell ring and nBuLay,
*     GND the substrate. l x w is the outer size of the NWell ring in the layout.
.subckt hsw_iso X Y G W NI EN GND
XMS Y G X W sg13_hv_nmos w=8u l=0.45u ng=4
XMD G EN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XISO W NI GND isolbox l=10.5u w=10.04u
.ends hsw_iso
