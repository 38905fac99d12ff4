* ----------------------------------------------------------------------------
* switch_trim.spice    trim bit PMOS switches, weights 1 2 4 8 16
* ----------------------------------------------------------------------------
* The gate is driven through one inverter, so a high control closes the
* switch.
.subckt switch_trim A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 A4 B4 C4 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N  CB1 C1  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI1P  CB1 C1  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS1P  A1  CB1 B1  VDD sg13_hv_pmos w=2u l=0.4u ng=2
XI2N  CB2 C2  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI2P  CB2 C2  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS2P  A2  CB2 B2  VDD sg13_hv_pmos w=4u l=0.4u ng=4
XI3N  CB3 C3  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI3P  CB3 C3  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS3P  A3  CB3 B3  VDD sg13_hv_pmos w=8u l=0.4u ng=8
XI4N  CB4 C4  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI4P  CB4 C4  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS4P  A4  CB4 B4  VDD sg13_hv_pmos w=16u l=0.4u ng=16
.ends
