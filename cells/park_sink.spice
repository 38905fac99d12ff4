* ----------------------------------------------------------------------------
* park_sink.spice    PC, the sink half's parking switch to VDD
* ----------------------------------------------------------------------------
* The gate is driven through one inverter, so a high control closes the
* switch. It is 20 um wide so that it holds SNK at VDD while SC opens and
* SC's channel charge and gate edge kick SNK; at 10 um SNK rose 0.31 V
* above VDD.
.subckt park_sink A0 B0 C0 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=20u l=0.4u ng=4
.ends
