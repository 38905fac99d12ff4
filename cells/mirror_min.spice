* ----------------------------------------------------------------------------
* mirror_min.spice    mirror array of the smallest legal unit
* ----------------------------------------------------------------------------
.subckt mirror_min VSS G D1 D2 D3
XM1 D1 G VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2
XM2 D2 G VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=4
XM3 D3 G VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=8
.ends
