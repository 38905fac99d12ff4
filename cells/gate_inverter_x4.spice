* ----------------------------------------------------------------------------
* gate_inverter_x4.spice    inverter at four times the width
* ----------------------------------------------------------------------------
.subckt gate_inverter_x4 A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=4.8u l=0.45u ng=1
.ends
