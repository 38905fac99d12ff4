* ----------------------------------------------------------------------------
* block_pmos.spice two-finger PMOS row of the block tests
* ----------------------------------------------------------------------------
.subckt block_pmos D G S VDD
XM1 D G S VDD sg13_hv_pmos w=2u l=0.4u ng=2
.ends
