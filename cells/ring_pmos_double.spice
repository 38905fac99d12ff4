* ----------------------------------------------------------------------------
* ring_pmos_double.spice    PMOS row in NWell and substrate tie rings
* ----------------------------------------------------------------------------
* The outer substrate ring has no device, so VSS meets nothing here.
.subckt ring_pmos_double D G S VDD VSS
XM1 D G S VDD sg13_hv_pmos w=3u l=0.5u ng=3
.ends
