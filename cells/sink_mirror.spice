* ----------------------------------------------------------------------------
* sink_mirror.spice    conveyor sink mirror, MXN 20/4 into MON 200/4
* ----------------------------------------------------------------------------
* XMON is MON's drain, held by the sink amplifier through the cascode MCN.
.subckt sink_mirror VSS G CAS MXN MON XMON
XMXN MXN  G   VSS  VSS sg13_hv_nmos w=20u  l=4u   ng=2
XMON XMON G   VSS  VSS sg13_hv_nmos w=200u l=4u   ng=20
XMCN MON  CAS XMON VSS sg13_hv_nmos w=200u l=0.5u ng=20
.ends
