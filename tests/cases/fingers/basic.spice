* ----------------------------------------------------------------------------
* basic.spice    two fingers of one device and a capacitor
* ----------------------------------------------------------------------------

.subckt basic D G S VSS
X0 d1 g1 s1 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X1 d2 g2 s2 VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
R0 D d1 10
R1 d1 d2 10
R2 G g1 10
R3 g1 g2 10
R4 S s1 10
R5 s1 s2 10
C0 D VSS 1f
.ends
