* ----------------------------------------------------------------------------
* dac_array.spice    amplitude DAC mirror with cascodes, unit 2/8
* ----------------------------------------------------------------------------
* Each group is written as one device of its total width; the layout draws
* it as unit devices of 2 um in two fingers, which LVS merges. The finger
* count ng keeps the schematic's fingers as narrow as the drawn ones.
.subckt dac_array VSS G CAS REF B0 B1 B2 B3
XMREF XREF G   VSS  VSS sg13_hv_nmos w=8u  l=8u ng=8
XCREF REF  CAS XREF VSS sg13_hv_nmos w=8u  l=1u ng=8
XMB0  XB0  G   VSS  VSS sg13_hv_nmos w=2u  l=8u ng=2
XCB0  B0   CAS XB0  VSS sg13_hv_nmos w=2u  l=1u ng=2
XMB1  XB1  G   VSS  VSS sg13_hv_nmos w=4u  l=8u ng=4
XCB1  B1   CAS XB1  VSS sg13_hv_nmos w=4u  l=1u ng=4
XMB2  XB2  G   VSS  VSS sg13_hv_nmos w=8u  l=8u ng=8
XCB2  B2   CAS XB2  VSS sg13_hv_nmos w=8u  l=1u ng=8
XMB3  XB3  G   VSS  VSS sg13_hv_nmos w=16u l=8u ng=16
XCB3  B3   CAS XB3  VSS sg13_hv_nmos w=16u l=1u ng=16
.ends
