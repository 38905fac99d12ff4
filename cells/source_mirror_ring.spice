* ----------------------------------------------------------------------------
* source_mirror_ring.spice    source mirror in one NWell-tie ring
* ----------------------------------------------------------------------------
.subckt source_mirror_ring VDD G CAS MXP MOP XMOP T0 T1 T2 T3 T4
XRING VDD G CAS MXP MOP XMOP T0 T1 T2 T3 T4 source_mirror
.ends
