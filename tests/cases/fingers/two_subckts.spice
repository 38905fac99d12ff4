* ----------------------------------------------------------------------------
* two_subckts.spice two subcircuits with nodes of the same names
* ----------------------------------------------------------------------------

.subckt first D G S VSS
X0 D G S VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
.ends

.subckt second D G S VSS
X0 D G S VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.45u pre_layout=0
.ends
