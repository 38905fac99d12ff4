switch_ron: voltage drop of every switch array cell at its working current
* ----------------------------------------------------------------------------
* switch_ron.sp    voltage drop of the switch cells at ss, 125 C
* ----------------------------------------------------------------------------

* Run from the project's root beside the kit's .spiceinit (or with
* SPICE_USERINIT_DIR pointing at its folder). The corner is ss at 125 C with
* VDD at 3.0 V, where every switch drops most. The controls sit at VDD, so
* each switch gate sees the full swing of its inverter.
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=3.0
.param full=96u
.param dac_unit=0.64u
.param trim_unit=0.6u
.include cells/hbridge_gate.spice
.include cells/hbridge_pmos.spice
.include cells/hbridge_nmos.spice
.include cells/switch_dac.spice
.include cells/switch_trim.spice

VDD  VDD  0  {vdd}
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* H-bridge
* ----------------------------------------------------------------------------

* SA carries the source current from SRC into E1, SC from E1 into SNK, SS
* from E1 to E2. One terminal is held and swept, and the current is forced.
XBRIDGE SRC E1A VDD E1C SNK VDD E1S E2S VDD VDD VSS hbridge_gate
VE1A  E1A  0    0
ISA   0    SRC  {full}
VE1C  E1C  0    0
ISC   SNK  0    {full}
VE2S  E2S  0    0
ISS   0    E1S  {full}

* HV ties E2 to VDD, HG ties E2 to VSS
XHV   VDD  E2V  VDD VDD VSS hbridge_pmos
IHV   E2V  0    {full}
XHG   E2G  VSS  VDD VDD VSS hbridge_nmos
IHG   0    E2G  {full}

* ----------------------------------------------------------------------------
* DAC and trim bits
* ----------------------------------------------------------------------------

* Each DAC bit passes its group's current from XP to the group's cascode.
* Each trim bit passes its group's current from the trim drains to the
* drain of MOP, which is held at the voltage of XP.
XDAC  XP D0 VDD XP D1 VDD XP D2 VDD XP D3 VDD VDD VSS switch_dac
VXP   XP   0    0
ID0   D0   0    {1 * dac_unit}
ID1   D1   0    {2 * dac_unit}
ID2   D2   0    {4 * dac_unit}
ID3   D3   0    {8 * dac_unit}
XTRIM XP T0 VDD XP T1 VDD XP T2 VDD XP T3 VDD XP T4 VDD VDD VSS switch_trim
IT0   0    T0   {1 * trim_unit}
IT1   0    T1   {2 * trim_unit}
IT2   0    T2   {4 * trim_unit}
IT3   0    T3   {8 * trim_unit}
IT4   0    T4   {16 * trim_unit}

* An NMOS alone as the DAC's bit 3, for comparison, 20 mV across it
XNMOS XP8  VDD  XP   VSS sg13_hv_nmos w=4.8u l=0.45u ng=8
VXP8  XP8  XP   -20m

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
* SA, E1 from 0 to 2.5 V
dc VE1A 0 2.5 0.01
let drop = 1000 * (v(SRC) - v(E1A))
let sa_drop_mv = vecmax(drop)
let worst = vecmax((drop ge sa_drop_mv) * v(E1A))
echo "sa_drop_mv = $&sa_drop_mv"
echo "sa_worst_e1_v = $&worst"

* SC, E1 from 0.5 V up to VDD
dc VE1C 0.5 3.0 0.01
let drop = 1000 * (v(E1C) - v(SNK))
let sc_drop_mv = vecmax(drop)
let worst = vecmax((drop ge sc_drop_mv) * v(E1C))
echo "sc_drop_mv = $&sc_drop_mv"
echo "sc_worst_e1_v = $&worst"

* SS, E1 and E2 anywhere from 0 to 2.5 V, current either way
dc VE2S 0 2.5 0.01
let drop = 1000 * (v(E1S) - v(E2S))
let ss_forward_mv = vecmax(drop)
echo "ss_forward_mv = $&ss_forward_mv"
alter ISS dc = -96u
dc VE2S 0 2.5 0.01
let drop = 1000 * (v(E2S) - v(E1S))
let ss_reverse_mv = vecmax(drop)
echo "ss_reverse_mv = $&ss_reverse_mv"

* HV and HG at their rail, DAC and trim bits with XP from 1.9 to 2.5 V
dc VXP 1.9 2.5 0.01
let hv_drop_mv = 1000 * (v(VDD)[0] - v(E2V)[0])
let hg_drop_mv = 1000 * v(E2G)[0]
echo "hv_drop_mv = $&hv_drop_mv"
echo "hg_drop_mv = $&hg_drop_mv"
let dac = 1000 * (v(XP) - v(D0))
let dac_bit0_mv = vecmax(dac)
let dac = 1000 * (v(XP) - v(D1))
let dac_bit1_mv = vecmax(dac)
let dac = 1000 * (v(XP) - v(D2))
let dac_bit2_mv = vecmax(dac)
let dac = 1000 * (v(XP) - v(D3))
let dac_bit3_mv = vecmax(dac)
echo "dac_bit0_mv = $&dac_bit0_mv"
echo "dac_bit1_mv = $&dac_bit1_mv"
echo "dac_bit2_mv = $&dac_bit2_mv"
echo "dac_bit3_mv = $&dac_bit3_mv"
let trim = 1000 * (v(T0) - v(XP))
let trim_bit0_mv = vecmax(trim)
let trim = 1000 * (v(T1) - v(XP))
let trim_bit1_mv = vecmax(trim)
let trim = 1000 * (v(T2) - v(XP))
let trim_bit2_mv = vecmax(trim)
let trim = 1000 * (v(T3) - v(XP))
let trim_bit3_mv = vecmax(trim)
let trim = 1000 * (v(T4) - v(XP))
let trim_bit4_mv = vecmax(trim)
echo "trim_bit0_mv = $&trim_bit0_mv"
echo "trim_bit1_mv = $&trim_bit1_mv"
echo "trim_bit2_mv = $&trim_bit2_mv"
echo "trim_bit3_mv = $&trim_bit3_mv"
echo "trim_bit4_mv = $&trim_bit4_mv"

* The NMOS alone at XP = VDD - 0.85 V, the sweep's 26th point
let nmos = abs(1e6 * i(VXP8))
let dac_nmos_alone_ua = nmos[25]
let xp_v = v(XP)[25]
echo "dac_nmos_alone_ua = $&dac_nmos_alone_ua"
echo "dac_nmos_alone_xp_v = $&xp_v"
.endc
.end
