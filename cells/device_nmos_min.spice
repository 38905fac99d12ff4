* ----------------------------------------------------------------------------
* device_nmos_min.spice    smallest legal NMOS row
* ----------------------------------------------------------------------------
.subckt device_nmos_min D G S VSS
XM1 D G S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
