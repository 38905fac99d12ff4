amplifier loop: output range, cascode gate range and loop margin
* ----------------------------------------------------------------------------
* amplifier_loop.sp    conveyor amplifiers, range and broken-loop gain
* ----------------------------------------------------------------------------

* The models, temperature and supply come from corner.spice in the working
* folder, one .lib line of cornerMOShv.lib, .temp and .param vdd.
.include corner.spice
.include ../channel/stim_channel.spice
.param electrode = 1.3

* Bias and reference
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VEN    EN    0     {vdd}
VENB   ENB   0     0
IREF   VDD   G     2.56u
XBIAS  VDD   VSS   G     ENB   EN    PB    CASD  XP    PIN   bias

* Source half at full scale
* This DAC's reference group is the diode that IREF sets G with. Its groups
* draw the full-scale current from XP as in the anodic phase.
XDACS  VSS   G     CASD  G     XP    XP    XP    XP    dac_array
XSRC   VDD   XP    CASP  XP    SRC   XMOP  T0    T1    T2    T3    T4    source_mirror
XTRIM  T0    XMOP  TRIM0 T1    XMOP  TRIM1 T2    XMOP  TRIM2 T3    XMOP  TRIM3
+ T4    XMOP  TRIM4 VDD   VSS   switch_trim
VT0    TRIM0 0     0
VT1    TRIM1 0     0
VT2    TRIM2 0     0
VT3    TRIM3 0     0
VT4    TRIM4 0     {vdd}
XAMPS  VDD   VSS   XMOP  XP    OUTP  G     amp_source
VSRC   SRC   0     {electrode}

* Sink half at full scale
* This DAC's reference group draws from VDD, so that it leaves G alone.
XDACK  VSS   G     CASD  VDD   PIN   PIN   PIN   PIN   dac_array
XPOL   VDD   PIN   PIN   XN    polarity_mirror
XSNK   VSS   XN    CASN  XN    SNK   XMON  sink_mirror
XAMPK  VDD   VSS   XMON  XN    OUTN  PB    amp_sink
VSNK   SNK   0     {vdd - electrode}

* Loop breaks
* Each inductor closes its loop at DC and opens it in the AC run, where the
* capacitor drives the cascode gate.
LBRKP  OUTP  CASP  1G
CBRKP  CASP  ACP   1
VACP   ACP   0     dc 0 ac 1
LBRKN  OUTN  CASN  1G
CBRKN  CASN  ACN   1
VACN   ACN   0     dc 0 ac 1

* Amplifier copies in open loop
* Their inputs are set after the first operating point, from the voltages
* that the closed loops settle at.
XAMPSO VDD    VSS    OPENSP OPENSN OPENSO G      amp_source
VOSP   OPENSP 0      0
VOSN   OPENSN 0      0
XAMPKO VDD    VSS    OPENKP OPENKN OPENKO PB     amp_sink
VOKP   OPENKP 0      0
VOKN   OPENKN 0      0

.control
set num_threads = 1

* Operating point, electrode at 1.3 V
op
let supply     = v(vdd)
let top        = supply - 0.1
let xp         = v(xp)
let xmop       = v(xmop)
let casp       = v(casp)
let xn         = v(xn)
let xmon       = v(xmon)
let casn       = v(casn)
let source     = i(VSRC) * 1e6
let sink       = -i(VSNK) * 1e6
echo "xp_v = $&xp"
echo "xmop_v = $&xmop"
echo "casp_v = $&casp"
echo "xn_v = $&xn"
echo "xmon_v = $&xmon"
echo "casn_v = $&casn"
echo "source_ua = $&source"
echo "sink_ua = $&sink"

* Open-loop inputs
* Each amplifier's inputs stand at the closed loop's voltages, unbalanced by
* 50 mV each way. OUT falls when INP rises above INN in both amplifiers.
let xp_above = xp + 0.05
let xp_below = xp - 0.05
let xn_above = xn + 0.05
let xn_below = xn - 0.05
set top        = "$&top"
set supply     = "$&supply"
set xp         = "$&xp"
set xn         = "$&xn"
set xp_above   = "$&xp_above"
set xp_below   = "$&xp_below"
set xn_above   = "$&xn_above"
set xn_below   = "$&xn_below"

* Output range in open loop
alter VOSN dc = $xp
alter VOKN dc = $xn
alter VOSP dc = $xp_above
alter VOKP dc = $xn_above
op
let source_amp_low = v(openso)
let sink_amp_low   = v(openko)
echo "source_amp_low_v = $&source_amp_low"
echo "sink_amp_low_v = $&sink_amp_low"
alter VOSP dc = $xp_below
alter VOKP dc = $xn_below
op
let source_amp_high = v(openso)
let sink_amp_high   = v(openko)
echo "source_amp_high_v = $&source_amp_high"
echo "sink_amp_high_v = $&sink_amp_high"

* Loop gain, electrode at 1.3 V
* The phase is read unwrapped, so that a margin below zero reads as such.
ac dec 20 10 1g
let source_loop  = -v(outp) / v(casp)
let sink_loop    = -v(outn) / v(casn)
let source_angle = cph(source_loop)
let sink_angle   = cph(sink_loop)
meas ac source_ugf   when vdb(source_loop) = 0
meas ac source_phase find source_angle when vdb(source_loop) = 0
meas ac source_gain  find vdb(source_loop) at = 10
meas ac sink_ugf     when vdb(sink_loop) = 0
meas ac sink_phase   find sink_angle when vdb(sink_loop) = 0
meas ac sink_gain    find vdb(sink_loop) at = 10
let source_margin = 180 + source_phase * 180 / pi
let sink_margin   = 180 + sink_phase * 180 / pi
echo "source_ugf_hz = $&source_ugf"
echo "source_margin_deg = $&source_margin"
echo "source_gain_db = $&source_gain"
echo "sink_ugf_hz = $&sink_ugf"
echo "sink_margin_deg = $&sink_margin"
echo "sink_gain_db = $&sink_gain"

* Loop gain, electrode at 0.1 V
alter VSRC dc = 0.1
alter VSNK dc = $top
ac dec 20 10 1g
let source_loop  = -v(outp) / v(casp)
let sink_loop    = -v(outn) / v(casn)
let source_angle = cph(source_loop)
let sink_angle   = cph(sink_loop)
meas ac source_ugf   when vdb(source_loop) = 0
meas ac source_phase find source_angle when vdb(source_loop) = 0
meas ac sink_ugf     when vdb(sink_loop) = 0
meas ac sink_phase   find sink_angle when vdb(sink_loop) = 0
let source_margin = 180 + source_phase * 180 / pi
let sink_margin   = 180 + sink_phase * 180 / pi
echo "low_source_ugf_hz = $&source_ugf"
echo "low_source_margin_deg = $&source_margin"
echo "low_sink_ugf_hz = $&sink_ugf"
echo "low_sink_margin_deg = $&sink_margin"

* Source cascode gate over the electrode voltage
* The limit is the electrode voltage where the current has fallen 1 % below
* its value at 0.1 V.
dc VSRC 0.1 $top 0.01
meas dc source_start     find i(VSRC) at = 0.1
let source_ratio = i(VSRC) / source_start
meas dc source_cas_start find v(casp) at = 0.1
meas dc source_cas_code8 find v(casp) at = 1.35
meas dc source_limit     find v(src) when source_ratio = 0.99 fall = 1
meas dc source_cas_limit find v(casp) when source_ratio = 0.99 fall = 1
echo "source_cas_at_0v1 = $&source_cas_start"
echo "source_cas_at_1v35 = $&source_cas_code8"
echo "source_limit_v = $&source_limit"
echo "source_cas_at_limit = $&source_cas_limit"

* Sink cascode gate over the electrode voltage
* The sweep runs down from the top, so that it starts at 0.1 V of electrode.
dc VSNK $top 0.1 -0.01
meas dc sink_start     find i(VSNK) at = $top
let sink_ratio = i(VSNK) / sink_start
let sink_code8 = $supply - 1.35
meas dc sink_cas_start find v(casn) at = $top
meas dc sink_cas_code8 find v(casn) at = $&sink_code8
meas dc sink_snk_limit find v(snk) when sink_ratio = 0.99 fall = 1
meas dc sink_cas_limit find v(casn) when sink_ratio = 0.99 fall = 1
let sink_limit = $supply - sink_snk_limit
echo "sink_cas_at_0v1 = $&sink_cas_start"
echo "sink_cas_at_1v35 = $&sink_cas_code8"
echo "sink_limit_v = $&sink_limit"
echo "sink_cas_at_limit = $&sink_cas_limit"
.endc
.end
