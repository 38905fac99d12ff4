* ----------------------------------------------------------------------------
* alternate_d.spice alternating fingers, the first drain on D
* ----------------------------------------------------------------------------

.subckt alternate_d D G S VSS
X0 d1 g1 s1 VSS sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.45u pre_layout=0
X1 s2 g2 d2 VSS sg13_hv_nmos ad=4p pd=4u as=8p ps=8u w=1u l=0.45u pre_layout=0
X2 d3 g3 s3 VSS sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.45u pre_layout=0
R0 D d1 10
R1 d1 d2 10
R2 d2 d3 10
R3 G g1 10
R4 g1 g2 10
R5 g2 g3 10
R6 S s1 10
R7 s1 s2 10
R8 s2 s3 10
.ends
