+ IN OUT VDD VSS
* ----------------------------------------------------------------------------
* continuation.spice    a file that opens on a continuation line
* ----------------------------------------------------------------------------
.subckt chain IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_inverter
.ends
