* ----------------------------------------------------------------------------
* device_pmos_long.spice    PMOS at the largest finger width and length
* ----------------------------------------------------------------------------
.subckt device_pmos_long D G S VDD
XM1 D G S VDD sg13_hv_pmos w=10u l=10u ng=1
.ends
