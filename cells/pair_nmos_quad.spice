* ----------------------------------------------------------------------------
* pair_nmos_quad.spice    NMOS input pair 8/2, cross-quad
* ----------------------------------------------------------------------------
.subckt pair_nmos_quad VSS S G1 G2 D1 D2
XM1 D1 G1 S VSS sg13_hv_nmos w=8u l=2u ng=4
XM2 D2 G2 S VSS sg13_hv_nmos w=8u l=2u ng=4
.ends
