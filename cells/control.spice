* ----------------------------------------------------------------------------
* control.spice    switch sequencing of the channel from the logic gates
* ----------------------------------------------------------------------------

* Switch controls are high for closed. ANODIC and CATHODIC together count as
* neither. Each phase runs a chain of three delay stages, and its switches
* decode the taps so that they close in one order and open in the reverse:
*
*   cathodic  HG opens, HV closes, SC closes, PC opens    (taps C0 to C3)
*   anodic    SA closes, PA opens                         (taps A1 to A2)
*
* A phase waits until the other's chain has run down, and SS closes only
* once both chains are idle, so that SA or SC is open before SS closes.
.subckt control VDD VSS EN ANODIC CATHODIC SHORT ENB STEER_A STEER_C SA SC SS
+ HV HG PA PC
XENB   EN ENB VDD VSS gate_inverter
XAB    ANODIC ANODIC_B VDD VSS gate_inverter
XCB    CATHODIC CATHODIC_B VDD VSS gate_inverter

* Each phase decode has the other phase's inverted input at the top of its
* NMOS stack, EN in the middle and its own input at the bottom. With its own
* input on top, the node below it was cut off while its own phase was off,
* and the other phase's start, turning the middle device off, coupled it to
* 0.34 V below VSS. With its own input in the middle, the node above it sat
* at VDD less a threshold and the node below at VSS, so the phase start
* shared their charge at once. On the extraction that step, 0.8 V within
* 0.2 ns, stopped the full-scale and code-8 pulse transients at ff_cold_high
* 0.3 ns into their first cathodic edge. At the bottom, both stack nodes sit
* high and discharge with the output.
XANA   CATHODIC_B EN ANODIC PHASE_A_B VDD VSS gate_nand3
XANC   ANODIC_B EN CATHODIC PHASE_C_B VDD VSS gate_nand3

* Phase starts, each held off while the other phase is busy
XA0    PHASE_A_B BUSY_C A0 VDD VSS gate_nor2
XC0    PHASE_C_B BUSY_A C0 VDD VSS gate_nor2
XSAB   A0 STEER_A_B VDD VSS gate_inverter
XSAT   STEER_A_B STEER_A VDD VSS gate_inverter
XSCB   C0 STEER_C_B VDD VSS gate_inverter
XSCT   STEER_C_B STEER_C VDD VSS gate_inverter

* Delay chains
* Each stage is a minimum-length inverter loaded by MOS capacitors to both
* rails. Long-channel inverters coupled their own outputs past the rails at
* every fast edge, and a current-starved stage loses its bias when EN falls.
XA1    A0 A1 VDD VSS gate_delay
XA2    A1 A2 VDD VSS gate_delay
XA3    A2 A3 VDD VSS gate_delay
XC1    C0 C1 VDD VSS gate_delay
XC2    C1 C2 VDD VSS gate_delay
XC3    C2 C3 VDD VSS gate_delay

* Anodic decode: SA closed from A1 rising to A2 falling, PA open from A2
* rising to A1 falling, busy from A0 rising to A3 falling
XSAN   A1 A2 SA_B VDD VSS gate_nor2
XSA    SA_B SA VDD VSS gate_inverter
XPA    A1 A2 PA VDD VSS gate_nand2
XIDA   A0 A3 IDLE_A VDD VSS gate_nor2
XBSA   IDLE_A BUSY_A VDD VSS gate_inverter

* Cathodic decode: HG open from C0 rising to C3 falling, HV closed from C1
* rising to C2 falling, SC closed from C2 rising to C1 falling, PC open
* from C3 rising to C0 falling
XHG    C0 C3 HG VDD VSS gate_nor2
XBSC   HG BUSY_C VDD VSS gate_inverter
XHVN   C1 C2 HV_B VDD VSS gate_nor2
XHV    HV_B HV VDD VSS gate_inverter
XSCN   C1 C2 SC_B VDD VSS gate_nand2
XSC    SC_B SC VDD VSS gate_inverter
XPC    C0 C3 PC VDD VSS gate_nand2

* Shorting switch: closed when off or with SHORT, once both chains are idle
XSHN   ENB SHORT SHORT_OFF_B VDD VSS gate_nor2
XIDLE  IDLE_A HG BUSY VDD VSS gate_nand2
XSS    SHORT_OFF_B BUSY SS VDD VSS gate_nor2
.ends
