* ----------------------------------------------------------------------------
* two_level.spice    channel of two levels for the probe list
* ----------------------------------------------------------------------------

.include leaf.spice

* Ports e1, e2, vdd and vss are bench nets and give no probe
.subckt stim_channel VDD VSS IN E1 E2 OUT
XA IN TAP VDD VSS leaf
XB TAP OUT
+ VDD 0 leaf
R2 E1 E2 1k
RB TAP BIAS r=10k
.ends
