fullscale bench: mean electrode current of each full-scale phase
* ----------------------------------------------------------------------------
* fullscale.sp    full-scale source and sink current into 1 kOhm
* ----------------------------------------------------------------------------

* The supply ramps up in 1 us from an all-zero start (uic), because the
* channel's operating point with its switches open fails to converge at
* ff_cold_high, and IREF follows once the supply is up. The channel then
* idles with SHORT until 9 us, so the electrode starts discharged, and the
* standard pulse follows: 100 us cathodic, 10 us gap, 100 us anodic and
* 100 us with SHORT.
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
VCAT  CATHODIC 0 PWL(0 0 10u 0 10.01u {vdd} 110u {vdd} 110.01u 0)
VAN   ANODIC   0 PWL(0 0 120u 0 120.01u {vdd} 220u {vdd} 220.01u 0)
VSH   SHORT    0 PWL(0 {vdd} 9u {vdd} 9.01u 0 220.02u 0 220.03u {vdd} 320u {vdd} 320.01u 0)

* Electrode, current positive out of E1
VE1   E1       EM 0
RE    EM       EC 1k
CE    EC       E2 100n

.control
tran 0.1u 330u 0 1u uic
meas tran cathodic avg i(VE1) from=30u  to=110u
meas tran anodic   avg i(VE1) from=140u to=220u
let source = anodic * 1e6
let sink   = -cathodic * 1e6
echo "source_ua = $&source"
echo "sink_ua = $&sink"
.endc
.end
