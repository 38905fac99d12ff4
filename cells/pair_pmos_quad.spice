* ----------------------------------------------------------------------------
* pair_pmos_quad.spice    PMOS input pair 8/2, cross-quad
* ----------------------------------------------------------------------------
.subckt pair_pmos_quad VDD S G1 G2 D1 D2
XM1 D1 G1 S VDD sg13_hv_pmos w=8u l=2u ng=4
XM2 D2 G2 S VDD sg13_hv_pmos w=8u l=2u ng=4
.ends
