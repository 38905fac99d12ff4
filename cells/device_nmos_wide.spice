* ----------------------------------------------------------------------------
* device_nmos_wide.spice    NMOS row of four 5 um fingers
* ----------------------------------------------------------------------------
.subckt device_nmos_wide D G S VSS
XM1 D G S VSS sg13_hv_nmos w=20u l=1u ng=4
.ends
