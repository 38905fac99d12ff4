* ----------------------------------------------------------------------------
* polarity_mirror_ring.spice    polarity mirror in one NWell-tie ring
* ----------------------------------------------------------------------------
.subckt polarity_mirror_ring VDD G IN OUT
XRING VDD G IN OUT polarity_mirror
.ends
