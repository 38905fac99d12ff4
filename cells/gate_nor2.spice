* ----------------------------------------------------------------------------
* gate_nor2.spice    two-input NOR, B next to the output
* ----------------------------------------------------------------------------
.subckt gate_nor2 A B Y VDD VSS
XNA Y   A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB Y   B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA PAB A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y   B PAB VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends
