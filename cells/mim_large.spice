* ----------------------------------------------------------------------------
* mim_large.spice    largest legal MIM plate
* ----------------------------------------------------------------------------
.subckt mim_large PLUS MINUS
XC1 PLUS MINUS cap_cmim w=75u l=75u
.ends
