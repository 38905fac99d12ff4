* ----------------------------------------------------------------------------
* pair_nmos_ring.spice    smallest NMOS pair in a double ring
* ----------------------------------------------------------------------------
.subckt pair_nmos_ring VSS VDD S G1 G2 D1 D2
XM1 D1 G1 S VSS sg13_hv_nmos w=1.2u l=0.45u ng=4
XM2 D2 G2 S VSS sg13_hv_nmos w=1.2u l=0.45u ng=4
.ends
