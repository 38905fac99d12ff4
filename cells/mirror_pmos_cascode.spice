* ----------------------------------------------------------------------------
* mirror_pmos_cascode.spice    PMOS mirror array with its cascode row
* ----------------------------------------------------------------------------
.subckt mirror_pmos_cascode VDD G CAS D1 D2
XM1 X1 G   VDD VDD sg13_hv_pmos w=2u l=2u ng=4
XC1 D1 CAS X1  VDD sg13_hv_pmos w=2u l=0.5u ng=4
XM2 X2 G   VDD VDD sg13_hv_pmos w=4u l=2u ng=8
XC2 D2 CAS X2  VDD sg13_hv_pmos w=4u l=0.5u ng=8
.ends
