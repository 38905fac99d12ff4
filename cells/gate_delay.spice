* ----------------------------------------------------------------------------
* gate_delay.spice    delay stage with MOS loads on MID
* ----------------------------------------------------------------------------
* The loads are drawn as four fingers of 2.5 um, the NMOS row's height.
.subckt gate_delay A Y VDD VSS
XN1 MID A   VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XP1 MID A   VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ng=1
XCN VSS MID VSS VSS sg13_hv_nmos w=10u  l=10u   ng=4
XCP VDD MID VDD VDD sg13_hv_pmos w=10u  l=10u   ng=4
XN2 Y   MID VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP2 Y   MID VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends
