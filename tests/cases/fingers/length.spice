* ----------------------------------------------------------------------------
* length.spice   two fingers that differ in length alone
* ----------------------------------------------------------------------------

.subckt length D G S VSS
X0 d1 g1 s1 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X1 d2 g2 s2 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
R0 d1 d2 10
R1 g1 g2 10
R2 s1 s2 10
.ends
