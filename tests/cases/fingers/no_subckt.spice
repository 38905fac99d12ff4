* ----------------------------------------------------------------------------
* no_subckt.spice devices without a subcircuit
* ----------------------------------------------------------------------------

X0 d1 g1 s1 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
R0 d1 D 10
.ends
