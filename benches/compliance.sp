compliance bench: current change from 1 kOhm to 25 kOhm at codes 8 and 15
* ----------------------------------------------------------------------------
* compliance.sp    output current into 25 kOhm against 1 kOhm
* ----------------------------------------------------------------------------

* The supply ramps up in 1 us from an all-zero start (uic), because the
* channel's operating point with its switches open fails to converge at
* ff_cold_high, and IREF follows once the supply is up. The channel then
* idles with SHORT until 9 us, so the electrode starts discharged, and the
* standard pulse follows: 100 us cathodic, 10 us gap, 100 us anodic, 100 us
* with SHORT. Each transient stops 5 us after the anodic phase, because the
* shorting interval carries no figure. The maximum step is 0.1 us and the
* control edges take 1 ns: at 1 us and 10 ns ngspice stopped with 'Timestep
* too small' at three of the five corners.
.param load = 1k

XDUT VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ANODIC CATHODIC SHORT E1 E2 stim_channel

* Supply, reference and codes
VDD   VDD      0 PWL(0 0 1u {vdd})
VSS   VSS      0 0
IREF  VDD      IREF PWL(0 0 1u 0 2u 2.56u)
VEN   EN       0 {vdd}
VC0   CODE0    0 {vdd}
VC1   CODE1    0 {vdd}
VC2   CODE2    0 {vdd}
VC3   CODE3    0 {vdd}
VT0   TRIM0    0 0
VT1   TRIM1    0 0
VT2   TRIM2    0 0
VT3   TRIM3    0 0
VT4   TRIM4    0 {vdd}

* Pulse
VCAT  CATHODIC 0 PWL(0 0 10u 0 10.001u {vdd} 110u {vdd} 110.001u 0)
VAN   ANODIC   0 PWL(0 0 120u 0 120.001u {vdd} 220u {vdd} 220.001u 0)
VSH   SHORT    0 PWL(0 {vdd} 9u {vdd} 9.001u 0 220.02u 0 220.021u {vdd} 320u {vdd} 320.001u 0)

* Electrode, current positive out of E1
VE1   E1       EM 0
RE    EM       EC {load}
CE    EC       E2 100n

.control

* Code 8 into 1 kOhm
* Reset rebuilds the circuit from the deck, which undoes every alter, so the
* code sources are altered after it. An average whose window lies past the
* end of an aborted transient reads zero without an error, so the measure
* finish fails the run unless the transient reached the anodic phase's end.
alterparam load = 1k
reset
alter VC0 dc = 0
alter VC1 dc = 0
alter VC2 dc = 0
tran 0.1u 225u 0 0.1u uic
meas tran finish   find i(VE1) at=222u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set code8_cathodic_low = "$&cathodic"
set code8_anodic_low   = "$&anodic"

* Code 8 into 25 kOhm
alterparam load = 25k
reset
alter VC0 dc = 0
alter VC1 dc = 0
alter VC2 dc = 0
tran 0.1u 225u 0 0.1u uic
meas tran finish   find i(VE1) at=222u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set code8_cathodic_high = "$&cathodic"
set code8_anodic_high   = "$&anodic"

* Code 15 into 1 kOhm
alterparam load = 1k
reset
tran 0.1u 225u 0 0.1u uic
meas tran finish   find i(VE1) at=222u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set fullscale_cathodic_low = "$&cathodic"
set fullscale_anodic_low   = "$&anodic"

* Code 15 into 25 kOhm
alterparam load = 25k
reset
tran 0.1u 225u 0 0.1u uic
meas tran finish   find i(VE1) at=222u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set fullscale_cathodic_high = "$&cathodic"
set fullscale_anodic_high   = "$&anodic"

* Change of each phase
let code8_cathodic     = 100 * abs($code8_cathodic_high / $code8_cathodic_low - 1)
let code8_anodic       = 100 * abs($code8_anodic_high / $code8_anodic_low - 1)
let fullscale_cathodic = 100 * abs($fullscale_cathodic_high / $fullscale_cathodic_low - 1)
let fullscale_anodic   = 100 * abs($fullscale_anodic_high / $fullscale_anodic_low - 1)

* Worst phase
let code8 = code8_cathodic
if code8_anodic > code8_cathodic
  let code8 = code8_anodic
end
let fullscale = fullscale_cathodic
if fullscale_anodic > fullscale_cathodic
  let fullscale = fullscale_anodic
end

* Currents in uA, positive out of E1
let code8_cathodic_low_ua      = $code8_cathodic_low * 1e6
let code8_cathodic_high_ua     = $code8_cathodic_high * 1e6
let code8_anodic_low_ua        = $code8_anodic_low * 1e6
let code8_anodic_high_ua       = $code8_anodic_high * 1e6
let fullscale_cathodic_low_ua  = $fullscale_cathodic_low * 1e6
let fullscale_cathodic_high_ua = $fullscale_cathodic_high * 1e6
let fullscale_anodic_low_ua    = $fullscale_anodic_low * 1e6
let fullscale_anodic_high_ua   = $fullscale_anodic_high * 1e6
echo "code8_cathodic_1k_ua = $&code8_cathodic_low_ua"
echo "code8_cathodic_25k_ua = $&code8_cathodic_high_ua"
echo "code8_anodic_1k_ua = $&code8_anodic_low_ua"
echo "code8_anodic_25k_ua = $&code8_anodic_high_ua"
echo "fullscale_cathodic_1k_ua = $&fullscale_cathodic_low_ua"
echo "fullscale_cathodic_25k_ua = $&fullscale_cathodic_high_ua"
echo "fullscale_anodic_1k_ua = $&fullscale_anodic_low_ua"
echo "fullscale_anodic_25k_ua = $&fullscale_anodic_high_ua"
echo "code8_cathodic_change_pct = $&code8_cathodic"
echo "code8_anodic_change_pct = $&code8_anodic"
echo "fullscale_cathodic_change_pct = $&fullscale_cathodic"
echo "fullscale_anodic_change_pct = $&fullscale_anodic"
echo "code8_change_pct = $&code8"
echo "fullscale_change_pct = $&fullscale"
.endc
.end
