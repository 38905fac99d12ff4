* ----------------------------------------------------------------------------
* device_pmos_min.spice    smallest legal two-finger PMOS row
* ----------------------------------------------------------------------------
.subckt device_pmos_min D G S VDD
XM1 D G S VDD sg13_hv_pmos w=0.6u l=0.4u ng=2
.ends
