* ----------------------------------------------------------------------------
* resistor_text.spice a resistor whose value is no number
* ----------------------------------------------------------------------------

.subckt resistor_text D G S VSS
X0 d1 g1 s1 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
R0 d1 D ten
.ends
