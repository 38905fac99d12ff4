* ----------------------------------------------------------------------------
* wrong_count.spice    instance with three nets for four ports
* ----------------------------------------------------------------------------

.include leaf.spice

.subckt stim_channel VDD VSS IN E1 E2 OUT
XA IN TAP VDD VSS leaf
XB TAP OUT VDD leaf
.ends
