* ----------------------------------------------------------------------------
* leaf.spice    cell included by two_level.spice
* ----------------------------------------------------------------------------

.subckt leaf IN OUT VDD VSS w=0.6u
XN OUT IN VSS VSS sg13_hv_nmos w={w} l=0.45u ng=1
R1 IN MID 1k
C1 MID 0 1p
.ends
