* ----------------------------------------------------------------------------
* stim_channel.spice    biphasic stimulator channel, schematic
* ----------------------------------------------------------------------------
* Every device is an sg13_hv_nmos or sg13_hv_pmos of a size that the aalvo
* generators draw. Every subcircuit comes from its signed-off cell in
* cells/*.spice; this file wires them into the channel.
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
.include ../cells/gate_inverter.spice
.include ../cells/gate_nand2.spice
.include ../cells/gate_nand3.spice
.include ../cells/gate_nor2.spice
.include ../cells/gate_delay.spice
.include ../cells/control.spice
.include ../cells/amp_source.spice
.include ../cells/amp_sink.spice
.include ../cells/bias.spice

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
