linearity bench: settled electrode current of every code in both polarities
* ----------------------------------------------------------------------------
* linearity.sp    static DAC currents into 1 kOhm alone, stepped codes
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice

* A 1 mOhm bypass across the electrode capacitor, which would block the DC
* current; the hook-up's resistor of 1 kOhm stays.
RBY   EC       E2 1m

* The codes step every dwell, 0 to 15 in the anodic phase and, after 16
* dwells of idle, again in the cathodic one. Each current is the mean of the
* last microsecond of its dwell, where it has settled. An operating point
* for each code took three times as long, because every one of them needs
* gmin stepping, and a cathodic phase straight after the anodic one stopped
* the transient at the handover at two corners.
.param swept = 1
.param dwell = 8u
.param first = 2u
VEN   EN       0 {vdd}
VSH   SHORT    0 0
VAN   ANODIC   0 PWL(0 0 {first} 0 {first + edge} {vdd} {first + 16 * dwell} {vdd}
+                    {first + 16 * dwell + edge} 0)
VCAT  CATHODIC 0 PWL(0 0 {first + 32 * dwell} 0 {first + 32 * dwell + edge} {vdd})
VC0   CODE0    0 PULSE(0 {vdd} {first + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
VC1   CODE1    0 PULSE(0 {vdd} {first + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
VC2   CODE2    0 PULSE(0 {vdd} {first + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
VC3   CODE3    0 PULSE(0 {vdd} {first + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})

* The first Newton solve fails on this channel and gmin stepping converges,
* so noopiter skips the direct solve. A charge tolerance of 1 pC lets the
* steps pass over the logic edges, whose node charges are near 1 fC.
.option noopiter chgtol=1e-12

.csparam dwell_time = {dwell}
.csparam first_time = {first}

.control
set num_threads = 1
set numdgt      = 10
shell rm -f linearity_currents.txt
tran 0.1u 390u 0 1u

* Each line reads 'anodic_3 = 1.92e-05', for benches/linearity.py
let point = 0
while point < 32
  let slot = point + 16 * floor(point / 16)
  let plateau_end = first_time + (slot + 1) * dwell_time - 10n
  let plateau_start = plateau_end - 1u
  meas tran current avg i(VE1) from=$&plateau_start to=$&plateau_end
  if point < 16
    set phase = anodic
    let code = point
  else
    set phase = cathodic
    let code = point - 16
  end
  let {$phase}_{$&code} = current
  print {$phase}_{$&code} >> linearity_currents.txt
  if point = 15
    let fullscale = current * 1e6
    echo "fullscale_source_ua = $&fullscale"
  end
  if point = 31
    let fullscale = -current * 1e6
    echo "fullscale_sink_ua = $&fullscale"
  end
  let point = point + 1
end
.endc
.end
