* ----------------------------------------------------------------------------
* netlist.spice    channel netlist for runner.test
* ----------------------------------------------------------------------------

.subckt stim_channel A B
R1 A B 1k
.ends
