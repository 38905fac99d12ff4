* ----------------------------------------------------------------------------
* bias.spice    channel bias, cascode gate and keep-alive currents
* ----------------------------------------------------------------------------
* G is the DAC's mirror gate, set by IREF through the reference group. PB
* biases the PMOS sources, CASD the DAC's cascodes. EN low pulls G to VSS
* and PB to VDD, which turns every mirrored current off. Keep-alive currents
* of about 30 nA in MXP and in the polarity mirror, each from three long
* devices in series, hold both conveyor halves in regulation between
* phases, where the parking switches carry their output current, so that
* a phase starts without a slew. When EN falls, G drops within nanoseconds
* and couples the stacks' inner nodes half a volt below VSS, so switches on
* ENB tie those nodes to VSS while the bias is off.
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

* Inner nodes held at VSS while EN is low
XPARKP KP1  ENB  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPARKQ KP2  ENB  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPARKM KN1  ENB  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPARKO KN2  ENB  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
