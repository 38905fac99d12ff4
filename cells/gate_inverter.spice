* ----------------------------------------------------------------------------
* gate_inverter.spice    inverter at the channel's size
* ----------------------------------------------------------------------------
.subckt gate_inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends
