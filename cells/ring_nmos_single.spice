* ----------------------------------------------------------------------------
* ring_nmos_single.spice    NMOS row in one substrate-tie ring
* ----------------------------------------------------------------------------
.subckt ring_nmos_single D G S VSS
XM1 D G S VSS sg13_hv_nmos w=4u l=1u ng=2
.ends
