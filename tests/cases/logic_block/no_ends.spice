* ----------------------------------------------------------------------------
* no_ends.spice    a block whose subcircuit is not closed
* ----------------------------------------------------------------------------

.subckt open_block IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_inverter
