* ----------------------------------------------------------------------------
* source_mirror.spice    conveyor source mirror with trim groups, unit 1.9/2
* ----------------------------------------------------------------------------
* Each group is one device of its total width with ng fingers of 0.95 um, as
* drawn. Only MOP has a cascode; XMOP is its drain, the conveyor's X node.
.subckt source_mirror VDD G CAS MXP MOP XMOP T0 T1 T2 T3 T4
XMXP MXP  G   VDD  VDD sg13_hv_pmos w=30.4u  l=2u   ng=32
XMOP XMOP G   VDD  VDD sg13_hv_pmos w=273.6u l=2u   ng=288
XMCP MOP  CAS XMOP VDD sg13_hv_pmos w=273.6u l=0.5u ng=288
XMT0 T0   G   VDD  VDD sg13_hv_pmos w=1.9u   l=2u   ng=2
XMT1 T1   G   VDD  VDD sg13_hv_pmos w=3.8u   l=2u   ng=4
XMT2 T2   G   VDD  VDD sg13_hv_pmos w=7.6u   l=2u   ng=8
XMT3 T3   G   VDD  VDD sg13_hv_pmos w=15.2u  l=2u   ng=16
XMT4 T4   G   VDD  VDD sg13_hv_pmos w=30.4u  l=2u   ng=32
.ends
