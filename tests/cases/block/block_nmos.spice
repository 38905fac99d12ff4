* ----------------------------------------------------------------------------
* block_nmos.spice two-finger NMOS row of the block tests
* ----------------------------------------------------------------------------
.subckt block_nmos D G S VSS
XM1 D G S VSS sg13_hv_nmos w=1u l=0.45u ng=2
.ends
