* ----------------------------------------------------------------------------
* mirror_long.spice    PMOS mirror array at the longest unit
* ----------------------------------------------------------------------------
.subckt mirror_long VDD G D1 D2
XM1 D1 G VDD VDD sg13_hv_pmos w=2u l=10u ng=2
XM2 D2 G VDD VDD sg13_hv_pmos w=4u l=10u ng=4
.ends
