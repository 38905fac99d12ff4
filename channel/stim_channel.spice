* ----------------------------------------------------------------------------
* stim_channel.spice    biphasic stimulator channel, schematic
* ----------------------------------------------------------------------------
* Every device is an sg13_hv_nmos or sg13_hv_pmos of a size that the aalvo
* generators draw. The primitive cells (dac_array, source_mirror and the
* rest) come from cells/*.spice; the blocks below are this channel's own.
* Widths are totals over the fingers, and ng gives the drawn fingers.

.include ../cells/dac_array.spice
.include ../cells/switch_dac.spice
.include ../cells/source_mirror.spice
.include ../cells/switch_trim.spice
.include ../cells/polarity_mirror.spice
.include ../cells/sink_mirror.spice
.include ../cells/hbridge_gate.spice
.include ../cells/hbridge_pmos.spice
.include ../cells/hbridge_nmos.spice
.include ../cells/pair_nmos_abba.spice
.include ../cells/pair_pmos_abba.spice
.include ../cells/switch_steer.spice
.include ../cells/park_source.spice
.include ../cells/park_sink.spice
.include ../cells/amp_source.spice
.include ../cells/amp_sink.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Logic gates
* ----------------------------------------------------------------------------

.subckt inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

* Delay stage of the switch sequence: two minimum-length inverters, the
* first loaded by MOS capacitors to both rails. Long-channel inverters
* coupled their own outputs past the rails at every fast edge, and a
* current-starved stage loses its bias when EN falls.
.subckt delay A Y VDD VSS
XN1 MID A   VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XP1 MID A   VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ng=1
XCN VSS MID VSS VSS sg13_hv_nmos w=10u  l=10u   ng=1
XCP VDD MID VDD VDD sg13_hv_pmos w=10u  l=10u   ng=1
XN2 Y   MID VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP2 Y   MID VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

.subckt nand2 A B Y VDD VSS
XNA Y  A NAB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB NAB B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA Y  A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y  B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

.subckt nand3 A B C Y VDD VSS
XNA Y   A NAB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB NAB B NBC VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNC NBC C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA Y   A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y   B VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPC Y   C VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

.subckt nor2 A B Y VDD VSS
XNA Y   A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNB Y   B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPA PAB A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XPB Y   B PAB VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

* ----------------------------------------------------------------------------
* Control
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
XENB   EN ENB VDD VSS inverter
XAB    ANODIC ANODIC_B VDD VSS inverter
XCB    CATHODIC CATHODIC_B VDD VSS inverter

* Each phase decode has the other phase's inverted input at the top of its
* NMOS stack and its own input in the middle. In the other order the node
* between them was cut off at the top while its own phase was off, and the
* other phase's start, turning the middle device off, coupled it to 0.34 V
* below VSS.
XANA   CATHODIC_B ANODIC EN PHASE_A_B VDD VSS nand3
XANC   ANODIC_B CATHODIC EN PHASE_C_B VDD VSS nand3

* Phase starts, each held off while the other phase is busy
XA0    PHASE_A_B BUSY_C A0 VDD VSS nor2
XC0    PHASE_C_B BUSY_A C0 VDD VSS nor2
XSAB   A0 STEER_A_B VDD VSS inverter
XSAT   STEER_A_B STEER_A VDD VSS inverter
XSCB   C0 STEER_C_B VDD VSS inverter
XSCT   STEER_C_B STEER_C VDD VSS inverter

* Delay chains
XA1    A0 A1 VDD VSS delay
XA2    A1 A2 VDD VSS delay
XA3    A2 A3 VDD VSS delay
XC1    C0 C1 VDD VSS delay
XC2    C1 C2 VDD VSS delay
XC3    C2 C3 VDD VSS delay

* Anodic decode: SA closed from A1 rising to A2 falling, PA open from A2
* rising to A1 falling, busy from A0 rising to A3 falling
XSAN   A1 A2 SA_B VDD VSS nor2
XSA    SA_B SA VDD VSS inverter
XPA    A1 A2 PA VDD VSS nand2
XIDA   A0 A3 IDLE_A VDD VSS nor2
XBSA   IDLE_A BUSY_A VDD VSS inverter

* Cathodic decode: HG open from C0 rising to C3 falling, HV closed from C1
* rising to C2 falling, SC closed from C2 rising to C1 falling, PC open
* from C3 rising to C0 falling
XHG    C0 C3 HG VDD VSS nor2
XBSC   HG BUSY_C VDD VSS inverter
XHVN   C1 C2 HV_B VDD VSS nor2
XHV    HV_B HV VDD VSS inverter
XSCN   C1 C2 SC_B VDD VSS nand2
XSC    SC_B SC VDD VSS inverter
XPC    C0 C3 PC VDD VSS nand2

* Shorting switch: closed when off or with SHORT, once both chains are idle
XSHN   ENB SHORT SHORT_OFF_B VDD VSS nor2
XIDLE  IDLE_A HG BUSY VDD VSS nand2
XSS    SHORT_OFF_B BUSY SS VDD VSS nor2
.ends

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

.subckt stim_channel VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 ANODIC CATHODIC SHORT E1 E2

* Bias, DAC and steering
XBIAS  VDD VSS IREF ENB EN PB CASD XP PIN bias
XDAC   VSS IREF CASD IREF B0 B1 B2 B3 dac_array
XBITS  B0 IDAC CODE0 B1 IDAC CODE1 B2 IDAC CODE2 B3 IDAC CODE3 VDD VSS switch_dac
XSTEER IDAC XP STEER_A IDAC PIN STEER_C VDD VSS switch_steer

* Source half with its trim
XSRC   VDD XP CASP XP SRC XMOP T0 T1 T2 T3 T4 source_mirror
XTRIM  T0 XMOP TRIM0 T1 XMOP TRIM1 T2 XMOP TRIM2 T3 XMOP TRIM3 T4 XMOP TRIM4
+ VDD VSS switch_trim
XAMPS  VDD VSS XMOP XP CASP IREF amp_source

* Sink half behind the polarity mirror
XPOL   VDD PIN PIN XN polarity_mirror
XSNK   VSS XN CASN XN SNK XMON sink_mirror
XAMPK  VDD VSS XMON XN CASN PB amp_sink

* H-bridge, shorting switch, parking switches and control
XHB    SRC E1 SA E1 SNK SC E1 E2 SS VDD VSS hbridge_gate
XHV    E2 VDD HV VDD VSS hbridge_pmos
XHG    E2 VSS HG VDD VSS hbridge_nmos

* PA ties SRC to VSS and PC ties SNK to VDD while their phase switches are
* open, so that each half's keep-alive current flows and both loops stay in
* regulation.
XPARKA SRC VSS PA VDD VSS park_source
XPARKC SNK VDD PC VDD VSS park_sink
XCTL   VDD VSS EN ANODIC CATHODIC SHORT ENB STEER_A STEER_C SA SC SS HV HG
+ PA PC control
.ends
