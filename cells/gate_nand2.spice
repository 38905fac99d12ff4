* ----------------------------------------------------------------------------
* gate_nand2.spice    two-input NAND, A next to the output
* ----------------------------------------------------------------------------
.subckt gate_nand2 A B Y VDD VSS
XNA Y   A NAB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB NAB B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA Y   A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y   B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends
