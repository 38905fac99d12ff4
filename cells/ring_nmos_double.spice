* ----------------------------------------------------------------------------
* ring_nmos_double.spice    NMOS row in substrate and NWell tie rings
* ----------------------------------------------------------------------------
* The outer NWell ring has no device, so VDD meets nothing here.
.subckt ring_nmos_double D G S VSS VDD
XM1 D G S VSS sg13_hv_nmos w=4u l=1u ng=2
.ends
