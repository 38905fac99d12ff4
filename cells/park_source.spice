* ----------------------------------------------------------------------------
* park_source.spice    PA, the source half's parking switch to VSS
* ----------------------------------------------------------------------------
* The gate is driven through two inverters, so a high control closes the
* switch. It is 8 um wide so that it holds SRC at VSS while SA opens and
* SA's channel charge and gate edge kick SRC; at 4 um SRC fell 0.28 V
* below VSS.
.subckt park_source A0 B0 C0 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ0N  CT0 CB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ0P  CT0 CB0 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0N  A0  CT0 B0  VSS sg13_hv_nmos w=8u l=0.45u ng=4
.ends
