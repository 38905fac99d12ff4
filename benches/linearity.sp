linearity bench: DC electrode current of every code in both polarities
* ----------------------------------------------------------------------------
* linearity.sp    static DAC currents into 1 kOhm alone
* ----------------------------------------------------------------------------

* The electrode is 1 kOhm without its capacitor, which would block the DC
* current. Each operating point writes a line 'anodic_3 = 1.92e-05' to
* linearity_currents.txt in the run's folder, for benches/linearity.py.
XDUT VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ANODIC CATHODIC SHORT E1 E2 stim_channel

* Supply, reference and trim
VDD   VDD      0 {vdd}
VSS   VSS      0 0
IREF  VDD      IREF 2.56u
VEN   EN       0 {vdd}
VT0   TRIM0    0 0
VT1   TRIM1    0 0
VT2   TRIM2    0 0
VT3   TRIM3    0 0
VT4   TRIM4    0 {vdd}
VSH   SHORT    0 0

* Code and phase, set by the loop below
VC0   CODE0    0 0
VC1   CODE1    0 0
VC2   CODE2    0 0
VC3   CODE3    0 0
VAN   ANODIC   0 0
VCAT  CATHODIC 0 0

* Electrode, current positive out of E1
VE1   E1       EM 0
RE    EM       E2 1k

* Nodes of the idle conveyor half can lack a DC path, and without a shunt
* some operating points then fail. 1 TOhm to ground on every node moves each
* current by under 0.3 nA at tt, and the DNL and INL by about 1e-6 LSB.
.option rshunt=1e12

.csparam high = {vdd}

.control
set numdgt = 10
set high   = "$&high"
shell rm -f linearity_currents.txt

* Phases
foreach anodic_level $high 0
  alter VAN dc = $anodic_level
  if $anodic_level > 0
    set phase  = anodic
    set figure = fullscale_source_ua
    set sign   = 1
    alter VCAT dc = 0
  else
    set phase  = cathodic
    set figure = fullscale_sink_ua
    set sign   = -1
    alter VCAT dc = $high
  end

  * Codes 0 to 15
  let code = 0
  foreach bit3 0 $high
    foreach bit2 0 $high
      foreach bit1 0 $high
        foreach bit0 0 $high
          alter VC3 dc = $bit3
          alter VC2 dc = $bit2
          alter VC1 dc = $bit1
          alter VC0 dc = $bit0

          * Old plots go first, so that a failed op leaves no current to
          * write and stops the run with an error instead.
          destroy all
          op
          let {$phase}_{$&code} = i(VE1)
          print {$phase}_{$&code} >> linearity_currents.txt

          * Full scale
          if code = 15
            let fullscale = $sign * i(VE1) * 1e6
            echo "$figure = $&fullscale"
          end
          let code = code + 1
        end
      end
    end
  end
end
.endc
.end
