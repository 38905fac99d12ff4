loop gain: phase margin of both conveyor loops, loop broken at each amplifier
* ----------------------------------------------------------------------------
* loop_gain.sp    conveyor loops at codes 1, 8 and 15 and parked
* ----------------------------------------------------------------------------

* The models, temperature and supply come from corner.spice in the working
* folder, one .lib line each of cornerMOShv.lib and cornerCAP.lib, .temp
* and .param vdd.
.include corner.spice
.include ../channel/stim_channel.spice

* Conditions, set by alterparam below: the code's groups draw from XP and
* PIN, the rest from VDD. The electrode is its resistor to a source at the
* capacitor's end-of-phase voltage, which is an AC ground like the 100 nF.
.param code     = 15
.param load     = 1k
.param parked   = 0
.param cap_volts = {code * 0.64e-6 * 10 * 100e-6 / 100e-9}
.param phase_on = {vdd * (1 - parked)}

* Bias and reference
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VEN    EN    0     {vdd}
VENB   ENB   0     0
IREF   VDD   G     2.56u
XBIAS  VDD   VSS   G     ENB   EN    PB    CASD  XP    PIN   bias

* DAC groups for the source and the sink half
VB0    B0    0     {vdd * (floor(code / 1) - 2 * floor(code / 2))}
VB1    B1    0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VB2    B2    0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VB3    B3    0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
XDACS  VSS   G     CASD  G     DS0   DS1   DS2   DS3   dac_array
XBITS  DS0   XP    B0    DS1   XP    B1    DS2   XP    B2    DS3   XP    B3
+ VDD   VSS   switch_dac
XDACK  VSS   G     CASD  VDD   DK0   DK1   DK2   DK3   dac_array
XBITK  DK0   PIN   B0    DK1   PIN   B1    DK2   PIN   B2    DK3   PIN   B3
+ VDD   VSS   switch_dac

* Source half, trim at code 16
XSRC   VDD   XP    CASP  XP    SRC   XMOP  T0    T1    T2    T3    T4    source_mirror
XTRIM  T0    XMOP  0     T1    XMOP  0     T2    XMOP  0     T3    XMOP  0
+ T4    XMOP  VDD   VDD   VSS   switch_trim
XAMPS  VDD   VSS   XMOP  XP    OUTP  G     amp_source

* Sink half
XPOL   VDD   PIN   PIN   XN    polarity_mirror
XSNK   VSS   XN    CASN  XN    SNK   XMON  sink_mirror
XAMPK  VDD   VSS   XMON  XN    OUTN  PB    amp_sink

* Output switches: SA and SC close in a phase, PA and PC park the halves
VPH    PHASE 0     {phase_on}
VPK    PARK  0     {vdd - phase_on}
XHB    SRC   ESRC  PHASE ESNK  SNK   PHASE XS1   XS2   0     VDD   VSS   hbridge_gate
XPARKA SRC   VSS   PARK  VDD   VSS   park_source
XPARKC SNK   VDD   PARK  VDD   VSS   park_sink
RESRC  ESRC  CSRC  {load}
VCSRC  CSRC  0     {cap_volts}
RESNK  ESNK  CSNK  {load}
VCSNK  CSNK  0     {vdd - cap_volts}
RXS    XS1   XS2   1k
RXG    XS2   0     1G

* Loop breaks
* Each inductor closes its loop at DC and opens it in the AC run, where the
* capacitor drives the cascode gate.
LBRKP  OUTP  CASP  1G
CBRKP  CASP  ACP   1
VACP   ACP   0     dc 0 ac 1
LBRKN  OUTN  CASN  1G
CBRKN  CASN  ACN   1
VACN   ACN   0     dc 0 ac 1

.control
set num_threads = 1

* Conditions: code 1 and code 15 into 1 kOhm, code 8 into 25 kOhm, parked
compose codes  values 1  15 8   0
compose loads  values 1k 1k 25k 1k
compose parks  values 0  0  0   1
compose labels values 1  15 8   0
let condition = 0
while condition < 4
  let value = codes[condition]
  alterparam code = $&value
  let value = loads[condition]
  alterparam load = $&value
  let value = parks[condition]
  alterparam parked = $&value
  reset

  * Operating point
  op
  let source_ua = i(VCSRC) * 1e6
  let sink_ua   = -i(VCSNK) * 1e6
  set source_ua = "$&source_ua"
  set sink_ua   = "$&sink_ua"
  set casp      = "$&v(casp)"
  set casn      = "$&v(casn)"

  * Loop gain, the phase read unwrapped so that a margin below zero reads as such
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

  set name = parked
  if codes[condition] = 1
    set name = code1
  end
  if codes[condition] = 15
    set name = code15
  end
  if codes[condition] = 8
    set name = code8_25k
  end
  echo "$name source_ua = $source_ua"
  echo "$name sink_ua = $sink_ua"
  echo "$name casp_v = $casp"
  echo "$name casn_v = $casn"
  echo "$name source_ugf_hz = $&source_ugf"
  echo "$name source_margin_deg = $&source_margin"
  echo "$name sink_ugf_hz = $&sink_ugf"
  echo "$name sink_margin_deg = $&sink_margin"
  destroy all
  let condition = condition + 1
end
.endc
.end
