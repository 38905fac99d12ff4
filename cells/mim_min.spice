* ----------------------------------------------------------------------------
* mim_min.spice    smallest legal MIM plate
* ----------------------------------------------------------------------------
.subckt mim_min PLUS MINUS
XC1 PLUS MINUS cap_cmim w=1.64u l=1.64u
.ends
