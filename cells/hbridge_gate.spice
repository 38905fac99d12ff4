* ----------------------------------------------------------------------------
* hbridge_gate.spice    SA, SC and SS transmission gates in double rings
* ----------------------------------------------------------------------------
* The NMOS gate is driven through two inverters and the PMOS gate through
* the first, so a high control closes the switch. The inverters are six
* times the minimum width. The electrode's edges couple through the
* switches' gate capacitance: minimum inverters let that kick their outputs
* up to 0.57 V past a rail, and four-times inverters left the shorting
* switch's PMOS gate 0.42 V above VDD when HV lifts E2. Eight-times
* inverters open SA and SC so fast that their channel charge kicked SRC
* and SNK 0.30 V past a rail against the parking switch.
.subckt hbridge_gate A0 B0 C0 A1 B1 C1 A2 B2 C2 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XJ0N  CT0 CB0 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XJ0P  CT0 CB0 VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XS0N  A0  CT0 B0  VSS sg13_hv_nmos w=32u l=0.45u ng=8
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=80u l=0.4u ng=8
XI1N  CB1 C1  VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XI1P  CB1 C1  VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XJ1N  CT1 CB1 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XJ1P  CT1 CB1 VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XS1N  A1  CT1 B1  VSS sg13_hv_nmos w=32u l=0.45u ng=8
XS1P  A1  CB1 B1  VDD sg13_hv_pmos w=80u l=0.4u ng=8
XI2N  CB2 C2  VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XI2P  CB2 C2  VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XJ2N  CT2 CB2 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=1
XJ2P  CT2 CB2 VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=1
XS2N  A2  CT2 B2  VSS sg13_hv_nmos w=32u l=0.45u ng=8
XS2P  A2  CB2 B2  VDD sg13_hv_pmos w=80u l=0.4u ng=8
.ends
