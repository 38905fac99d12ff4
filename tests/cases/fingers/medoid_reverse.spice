* ----------------------------------------------------------------------------
* medoid_reverse.spice the chain of medoid_forward in reverse order
* ----------------------------------------------------------------------------

.subckt medoid_reverse D G S VSS
X0 D g_b S VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X1 D g_c S VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X2 D g_a S VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
R0 g_b g_c 1
R1 g_c g_a 5
R2 G g_b 10
.ends
