linearity bench: DC electrode current of every code in both polarities
* ----------------------------------------------------------------------------
* linearity.sp    static DAC currents into 1 kOhm alone
* ----------------------------------------------------------------------------

* Each point writes a line 'anodic_3 = 1.92e-05' to linearity_currents.txt
* in the run's folder, for benches/linearity.py. The code sources of the
* hook-up are set by alter and swept, which is faster than a reset for
* each of the 32 points.
.include $ROOT/benches/hookup.spice

* A 1 mOhm bypass across the electrode capacitor, which would block the DC
* current; the hook-up's resistor of 1 kOhm stays.
RBY   EC       E2 1m

* Phase and SHORT, set by the loop below
VEN   EN       0 {vdd}
VSH   SHORT    0 0
VAN   ANODIC   0 0
VCAT  CATHODIC 0 0

* Nodes of the idle conveyor half can lack a DC path, and without a shunt
* some operating points then fail. 1 TOhm to ground on every node moves each
* current by under 0.3 nA at tt, and the DNL and INL by about 1e-6 LSB.
.option rshunt=1e12

* The direct Newton solve fails at every point of this channel and gmin
* stepping converges, so noopiter skips the direct solve and nodedamping
* limits each Newton step, which took a third fewer iterations at
* ff_cold_high for the same current to nine digits.
.option noopiter nodedamping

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

  * Codes 0 to 15, four at a time, in a DC sweep of the two low bits
  let code = 0
  foreach bit3 0 $high
    foreach bit2 0 $high
      alter VC3 dc = $bit3
      alter VC2 dc = $bit2

      * Old plots go first, so that a failed sweep leaves no current to
      * write and stops the run with an error instead.
      destroy all
      dc VC0 0 $high $high VC1 0 $high $high
      let current = i(VE1)
      if length(current) ne 4
        echo "linearity: the sweep gave $&length(current) points, not 4"
        quit 1
      end
      let point = 0
      while point < 4
        let {$phase}_{$&code} = current[point]
        print {$phase}_{$&code} >> linearity_currents.txt

        * Full scale
        if code = 15
          let fullscale = $sign * current[point] * 1e6
          echo "$figure = $&fullscale"
        end
        let code = code + 1
        let point = point + 1
      end
    end
  end
end
.endc
.end
