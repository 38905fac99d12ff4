* ----------------------------------------------------------------------------
* blocks.spice    small logic blocks for the logic_block tests
* ----------------------------------------------------------------------------

* Two inverters in a chain
.subckt chain IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_inverter
.ends

* The middle net reaches the first inverter alone
.subckt dangling IN OUT VDD VSS
X1 IN MID VDD VSS gate_inverter
X2 IN OUT VDD VSS gate_inverter
.ends

* EXTRA reaches no gate
.subckt lonely_pin IN OUT EXTRA VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_inverter
.ends

* Three nets for the inverter's four pins
.subckt short_instance IN OUT VDD VSS
X1 IN  MID VDD gate_inverter
X2 MID OUT VDD VSS gate_inverter
.ends

* Rails swapped on the second inverter
.subckt swapped_rails IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VSS VDD gate_inverter
.ends

* A gate that aalvo does not draw
.subckt undrawn IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_xor
.ends

* A resistor among the gates
.subckt resistor IN OUT VDD VSS
X1 IN  MID VDD VSS gate_inverter
R1 MID OUT 1k
.ends

* No rails among the pins
.subckt no_rails IN OUT
X1 IN  MID VDD VSS gate_inverter
X2 MID OUT VDD VSS gate_inverter
.ends

* Pins and no gate
.subckt empty IN VDD VSS
.ends
