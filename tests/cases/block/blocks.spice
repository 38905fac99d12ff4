* ----------------------------------------------------------------------------
* blocks.spice     small blocks of the block tests
* ----------------------------------------------------------------------------

* Two NMOS in series under one PMOS
.subckt pair A B Y VDD VSS
XN1 Y   A MID VSS block_nmos
XN2 MID B VSS VSS block_nmos
XP  Y   A VDD VDD block_pmos
.ends

* One NMOS under one PMOS
.subckt inverter A Y VDD VSS
XN Y A VSS VSS block_nmos
XP Y A VDD VDD block_pmos
.ends

* EXTRA reaches no cell
.subckt unused_pin A Y EXTRA VDD VSS
XN Y A VSS VSS block_nmos
XP Y A VDD VDD block_pmos
.ends
