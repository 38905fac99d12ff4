* ----------------------------------------------------------------------------
* switch_steer.spice    DAC current steering to either conveyor half
* ----------------------------------------------------------------------------
* Two transmission gates of the DAC's unit bit switch. The NMOS gate is
* driven through two inverters and the PMOS gate through the first, so a
* high control closes the switch.
.subckt switch_steer A0 B0 C0 A1 B1 C1 VDD VSS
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
XS1N  A1  CT1 B1  VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1P  A1  CB1 B1  VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends
