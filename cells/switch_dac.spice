* ----------------------------------------------------------------------------
* switch_dac.spice    DAC bit transmission gates, weights 1 2 4 8
* ----------------------------------------------------------------------------
* The NMOS gate is driven through two inverters and the PMOS gate through
* the first, so a high control closes the switch.
.subckt switch_dac A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ0N  CT0 CB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ0P  CT0 CB0 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0N  A0  CT0 B0  VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XI1N  CB1 C1  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI1P  CB1 C1  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ1N  CT1 CB1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ1P  CT1 CB1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS1N  A1  CT1 B1  VSS sg13_hv_nmos w=1.2u l=0.45u ng=2
XS1P  A1  CB1 B1  VDD sg13_hv_pmos w=2.4u l=0.4u ng=2
XI2N  CB2 C2  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI2P  CB2 C2  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ2N  CT2 CB2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ2P  CT2 CB2 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS2N  A2  CT2 B2  VSS sg13_hv_nmos w=2.4u l=0.45u ng=4
XS2P  A2  CB2 B2  VDD sg13_hv_pmos w=4.8u l=0.4u ng=4
XI3N  CB3 C3  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI3P  CB3 C3  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ3N  CT3 CB3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ3P  CT3 CB3 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS3N  A3  CT3 B3  VSS sg13_hv_nmos w=4.8u l=0.45u ng=8
XS3P  A3  CB3 B3  VDD sg13_hv_pmos w=9.6u l=0.4u ng=8
.ends
