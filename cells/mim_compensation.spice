* ----------------------------------------------------------------------------
* mim_compensation.spice    conveyor compensation, three 10 um plates
* ----------------------------------------------------------------------------
.subckt mim_compensation PLUS MINUS
XC1 PLUS MINUS cap_cmim w=10u l=10u
XC2 PLUS MINUS cap_cmim w=10u l=10u
XC3 PLUS MINUS cap_cmim w=10u l=10u
.ends
