* ----------------------------------------------------------------------------
* hbridge_pmos.spice    HV PMOS switch in double rings
* ----------------------------------------------------------------------------
* The gate is driven through one inverter, so a high control closes the
* switch.
.subckt hbridge_pmos A0 B0 C0 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=50u l=0.4u ng=5
.ends
