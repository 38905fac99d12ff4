* ----------------------------------------------------------------------------
* mim_grid.spice    eight 5 x 4 um plates in two rows
* ----------------------------------------------------------------------------
.subckt mim_grid PLUS MINUS
XC1 PLUS MINUS cap_cmim w=5u l=4u
XC2 PLUS MINUS cap_cmim w=5u l=4u
XC3 PLUS MINUS cap_cmim w=5u l=4u
XC4 PLUS MINUS cap_cmim w=5u l=4u
XC5 PLUS MINUS cap_cmim w=5u l=4u
XC6 PLUS MINUS cap_cmim w=5u l=4u
XC7 PLUS MINUS cap_cmim w=5u l=4u
XC8 PLUS MINUS cap_cmim w=5u l=4u
.ends
