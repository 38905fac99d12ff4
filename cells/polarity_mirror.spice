* ----------------------------------------------------------------------------
* polarity_mirror.spice    PMOS 1:1 mirror that turns the DAC current
* ----------------------------------------------------------------------------
.subckt polarity_mirror VDD G IN OUT
XMIN  IN  G VDD VDD sg13_hv_pmos w=30u l=2u ng=4
XMOUT OUT G VDD VDD sg13_hv_pmos w=30u l=2u ng=4
.ends
