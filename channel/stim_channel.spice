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

* ----------------------------------------------------------------------------
* Logic gates
* ----------------------------------------------------------------------------

.subckt inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
.ends

* Slow inverter for the break-before-make delays
.subckt inverter_slow A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=4u ng=1
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=4u ng=1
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
* neither. HV and HG cross-check each other through slow inverters, so one
* opens before the other closes.
.subckt control VDD VSS EN ANODIC CATHODIC SHORT ENB STEER_A STEER_C SA SC SS HV HG
XENB   EN ENB VDD VSS inverter
XAB    ANODIC ANODIC_B VDD VSS inverter
XCB    CATHODIC CATHODIC_B VDD VSS inverter
XANA   ANODIC CATHODIC_B EN PHASE_A_B VDD VSS nand3
XANC   CATHODIC ANODIC_B EN PHASE_C_B VDD VSS nand3
XPA    PHASE_A_B STEER_A VDD VSS inverter
XPC    PHASE_C_B STEER_C VDD VSS inverter
XSA    PHASE_A_B SA VDD VSS inverter
XSC    PHASE_C_B SC VDD VSS inverter

* Shorting switch: closed when off, or when idle with SHORT
XIDLE  STEER_A STEER_C IDLE VDD VSS nor2
XSHN   SHORT IDLE SHORT_IDLE_B VDD VSS nand2
XSS    EN SHORT_IDLE_B SS VDD VSS nand2

* Break-before-make for HV and HG
XHGN   STEER_C HV_LATE HG VDD VSS nor2
XHVN   PHASE_C_B HG_LATE HV VDD VSS nor2
XHVD1  HV HV_MID VDD VSS inverter_slow
XHVD2  HV_MID HV_LATE VDD VSS inverter_slow
XHGD1  HG HG_MID VDD VSS inverter_slow
XHGD2  HG_MID HG_LATE VDD VSS inverter_slow
.ends

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* G is the DAC's mirror gate, set by IREF through the reference group. PB
* biases the PMOS sources, CASD the DAC's cascodes. EN low pulls G to VSS
* and PB to VDD, which turns every mirrored current off. Small keep-alive
* currents hold both conveyor halves biased between phases, as the plan's
* section 4.5 proposes. They also give the nodes behind the open switches a
* defined voltage, which the operating point needs at ff_cold_high.
.subckt bias VDD VSS G ENB EN PB CASD XP PIN
XGOFF  G    ENB  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPBOFF PB   EN   VDD VDD sg13_hv_pmos w=1.2u l=0.4u  ng=1
XPBN   PB   G    VSS VSS sg13_hv_nmos w=2u   l=8u    ng=2
XPBD   PB   PB   VDD VDD sg13_hv_pmos w=2u   l=2u    ng=2
XCASP  CASD PB   VDD VDD sg13_hv_pmos w=2u   l=2u    ng=2
XCASD  CASD CASD VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1

* Keep-alive currents of about 80 nA in MXP and in the polarity mirror
XKEEPP XP   G    VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPN PIN  G    VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1
.ends

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------

* Source half: NMOS input pair, PMOS mirror load, PMOS common-source output
* with Miller capacitance. OUT falls when INP rises above INN. The Miller
* capacitor is a PMOS whose source and drain sit on STAGE, near its body at
* VDD, so that it stays inverted.
.subckt amp_source VDD VSS INP INN OUT G
XPAIR  VSS TAIL INP INN LOAD STAGE pair_nmos_abba
XTAIL  TAIL  G     VSS VSS sg13_hv_nmos w=2u  l=8u  ng=2
XLD    LOAD  LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XOUTP  OUT   STAGE VDD VDD sg13_hv_pmos w=8u  l=2u  ng=8
XOUTN  OUT   G     VSS VSS sg13_hv_nmos w=4u  l=8u  ng=4
XCOMP  STAGE OUT   STAGE VDD sg13_hv_pmos w=20u l=10u ng=2
.ends

* Sink half: PMOS input pair, NMOS mirror load, NMOS common-source output
* with Miller capacitance. OUT falls when INP rises above INN. The Miller
* capacitor is an NMOS whose source and drain sit on STAGE, near VSS.
.subckt amp_sink VDD VSS INP INN OUT PB
XPAIR  VDD TAIL INP INN LOAD STAGE pair_pmos_abba
XTAIL  TAIL  PB    VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLD    LOAD  LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XOUTN  OUT   STAGE VSS VSS sg13_hv_nmos w=8u  l=2u  ng=8
XOUTP  OUT   PB    VDD VDD sg13_hv_pmos w=4u  l=2u  ng=4
XCOMP  STAGE OUT   STAGE VSS sg13_hv_nmos w=20u l=10u ng=2
.ends

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* Two transmission gates of the DAC's unit bit switch, as
* aalvo::switch_array -type gate -weights {1 1} draws them.
.subckt switch_steer A0 B0 C0 A1 B1 C1 VDD VSS
XI0N  CB0 C0  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI0P  CB0 C0  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ0N  CT0 CB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ0P  CT0 CB0 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS0N  A0  CT0 B0  VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XS0P  A0  CB0 B0  VDD sg13_hv_pmos w=1.2u l=0.4u  ng=1
XI1N  CB1 C1  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI1P  CB1 C1  VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XJ1N  CT1 CB1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ1P  CT1 CB1 VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XS1N  A1  CT1 B1  VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1P  A1  CB1 B1  VDD sg13_hv_pmos w=1.2u l=0.4u  ng=1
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

* H-bridge, shorting switch and control
XHB    SRC E1 SA E1 SNK SC E1 E2 SS VDD VSS hbridge_gate
XHV    E2 VDD HV VDD VSS hbridge_pmos
XHG    E2 VSS HG VDD VSS hbridge_nmos
XCTL   VDD VSS EN ANODIC CATHODIC SHORT ENB STEER_A STEER_C SA SC SS HV HG control
.ends
