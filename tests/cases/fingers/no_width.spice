* ----------------------------------------------------------------------------
* no_width.spice a finger without its width
* ----------------------------------------------------------------------------

.subckt no_width D G S VSS
X0 d1 g1 s1 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X1 d2 g2 s2 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u l=0.45u pre_layout=0
R0 d1 d2 10
.ends
