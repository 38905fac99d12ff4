supply bench: supply current in the full-scale phases and between pulses
* ----------------------------------------------------------------------------
* supply.sp    VDD current plus IREF, full scale and idle
* ----------------------------------------------------------------------------

* The supply ramps up in 1 us from an all-zero start (uic), because the
* channel's operating point with its switches open fails to converge at
* ff_cold_high, and IREF follows once the supply is up. The channel then
* idles with SHORT until 9 us, so the electrode starts discharged, and the
* standard pulse follows: 100 us cathodic, 10 us gap, 100 us anodic, 100 us
* with SHORT. IREF draws its current from the source VDD, so the current of
* VDD already holds IREF.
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

* Full-scale phases
* An average whose window lies past the end of an aborted transient reads
* zero without an error, so the measure finish fails the run unless the
* transient reached its end.
meas tran finish   find i(VDD) at=329u
meas tran cathodic avg i(VDD) from=10u  to=110u
meas tran anodic   avg i(VDD) from=120u to=220u
let cathodic_ua = -cathodic * 1e6
let anodic_ua   = -anodic * 1e6
let fullscale   = cathodic_ua
if anodic_ua > cathodic_ua
  let fullscale = anodic_ua
end

* Idle between pulses
* The standard pulse releases SHORT at 320 us, and the channel then idles as
* it does between pulses. The current is flat to 0.1 nA from 1 us after
* the release.
meas tran shorted avg i(VDD) from=310u to=320u
meas tran idle    avg i(VDD) from=325u to=330u
let idle_shorted_ua = -shorted * 1e6
let idle_ua         = -idle * 1e6

* Currents in uA, drawn from the supply
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "fullscale_ua = $&fullscale"
echo "idle_shorted_ua = $&idle_shorted_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
