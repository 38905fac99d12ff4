* ----------------------------------------------------------------------------
* sink_mirror_ring.spice    sink mirror in one substrate-tie ring
* ----------------------------------------------------------------------------
.subckt sink_mirror_ring VSS G CAS MXN MON XMON
XRING VSS G CAS MXN MON XMON sink_mirror
.ends
