* ----------------------------------------------------------------------------
* stim_channel.spice    biphasic stimulator channel, schematic
* ----------------------------------------------------------------------------
* Every device is an sg13_hv_nmos or sg13_hv_pmos of a size that the aalvo
* generators draw. The signed-off cells (dac_array, source_mirror, the
* logic gates and the rest) and the control built from the gates come from
* cells/*.spice; the blocks below are not drawn yet.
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

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* G is the DAC's mirror gate, set by IREF through the reference group. PB
* biases the PMOS sources, CASD the DAC's cascodes. EN low pulls G to VSS
* and PB to VDD, which turns every mirrored current off. Keep-alive currents
* of about 30 nA in MXP and in the polarity mirror, each from three long
* devices in series, hold both conveyor halves in regulation between
* phases, where the parking switches carry their output current, so that
* a phase starts without a slew.
.subckt bias VDD VSS G ENB EN PB CASD XP PIN
XGOFF  G    ENB  VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPBOFF PB   EN   VDD VDD sg13_hv_pmos w=1.2u l=0.4u  ng=1
XPBN   PB   G    VSS VSS sg13_hv_nmos w=1u   l=8u    ng=1
XPBD   PB   PB   VDD VDD sg13_hv_pmos w=1u   l=2u    ng=1
XCASP  CASD PB   VDD VDD sg13_hv_pmos w=1u   l=2u    ng=1
XCASD  CASD CASD VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1

* Keep-alive currents
XKEEPP XP   G    KP1 VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPQ KP1  G    KP2 VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPR KP2  G    VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPN PIN  G    KN1 VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPM KN1  G    KN2 VSS sg13_hv_nmos w=0.3u l=10u   ng=1
XKEEPO KN2  G    VSS VSS sg13_hv_nmos w=0.3u l=10u   ng=1
.ends

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------

* Source half: NMOS input pair, PMOS mirror load, PMOS common-source output
* with Miller compensation. OUT falls when INP rises above INN. The Miller
* capacitor is a MIM of three 10 um plates, 0.45 pF in all: a MOS capacitor
* left inversion at low codes and the loop then oscillated. A long PMOS in
* triode, of the order of 100 kOhm, lies in series with it and moves the
* capacitor's zero from the right half-plane, where it sat near the
* unity-gain frequency, into the left. The output stage runs at 1.28 uA so
* that the cascode gate slews to its full-scale voltage within settling.
.subckt amp_source VDD VSS INP INN OUT G
XPAIR  VSS TAIL INP INN LOAD STAGE pair_nmos_abba
XTAIL  TAIL  G     VSS VSS sg13_hv_nmos w=2u  l=8u  ng=2
XLD    LOAD  LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XOUTP  OUT   STAGE VDD VDD sg13_hv_pmos w=8u  l=2u  ng=8
XOUTN  OUT   G     VSS VSS sg13_hv_nmos w=4u  l=8u  ng=4
XZERO  ZERO  VSS   STAGE VDD sg13_hv_pmos w=1u l=10u ng=1
XC1    ZERO  OUT cap_cmim w=10u l=10u
XC2    ZERO  OUT cap_cmim w=10u l=10u
XC3    ZERO  OUT cap_cmim w=10u l=10u

.ends

* Sink half: PMOS input pair, NMOS mirror load, NMOS common-source output
* with Miller compensation through a long NMOS in triode, as in the
* source half. OUT falls when INP rises above INN.
.subckt amp_sink VDD VSS INP INN OUT PB
XPAIR  VDD TAIL INP INN LOAD STAGE pair_pmos_abba
XTAIL  TAIL  PB    VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLD    LOAD  LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XOUTN  OUT   STAGE VSS VSS sg13_hv_nmos w=8u  l=2u  ng=8
XOUTP  OUT   PB    VDD VDD sg13_hv_pmos w=4u  l=2u  ng=4
XZERO  ZERO  VDD   STAGE VSS sg13_hv_nmos w=0.5u l=10u ng=1
XC1    ZERO  OUT cap_cmim w=10u l=10u
XC2    ZERO  OUT cap_cmim w=10u l=10u
XC3    ZERO  OUT cap_cmim w=10u l=10u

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
