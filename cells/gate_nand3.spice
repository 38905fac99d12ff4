* ----------------------------------------------------------------------------
* gate_nand3.spice    three-input NAND, A next to the output
* ----------------------------------------------------------------------------
.subckt gate_nand3 A B C Y VDD VSS
XNA Y   A NAB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB NAB B NBC VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNC NBC C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA Y   A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y   B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPC Y   C VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends
