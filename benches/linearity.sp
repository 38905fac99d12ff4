linearity bench: electrode current of every code in both polarities
* ----------------------------------------------------------------------------
* linearity.sp    settled DAC currents into 1 kOhm alone, one transient
* ----------------------------------------------------------------------------

* The codes count up in one transient, each held for 5 us: anodic codes 0
* to 15, then cathodic codes 0 to 15. Each code's current is its mean over
* the last 1 us of its interval, and goes to linearity_currents.txt in the
* run's folder as 'anodic_3 = 1.92e-05' for benches/linearity.py. A DC
* solve of each code took gmin stepping at every change of code, about 800
* Newton iterations a point; the transient steps through the same codes in
* about a third of the time, and its figures lie within 0.0007 LSB of the
* DC solves'.
.include $ROOT/benches/hookup.spice

* A 1 mOhm bypass across the electrode capacitor, which would block the DC
* current; the hook-up's resistor of 1 kOhm stays.
RBY   EC       E2 1m

* Phases: anodic for codes 0 to 15, cathodic from then on, SHORT released
.param hold_code = 5u
.param window    = 1u
VEN   EN       0 {vdd}
VSH   SHORT    0 0
VAN   ANODIC   0 PWL(0 {vdd} {16 * hold_code} {vdd} {16 * hold_code + edge} 0)
VCAT  CATHODIC 0 PWL(0 0 {16 * hold_code + edge} 0 {16 * hold_code + 2 * edge} {vdd})

.csparam high      = {vdd}
.csparam hold_code = {hold_code}
.csparam window    = {window}
.csparam edge      = {edge}

.control
set num_threads = 1
set numdgt = 10
set high   = "$&high"
shell rm -f linearity_currents.txt

* The code bits count in binary, bit k toggling every 2^k intervals
let bit = 0
while bit < 4
  let width = hold_code * 2 ^ bit
  let delay = width
  let pulse_width = width - edge
  let period = 2 * width
  alter @VC{$&bit}[pulse] = [ 0 $high $&delay $&edge $&edge $&pulse_width $&period ]
  let bit = bit + 1
end

let finish = 32 * hold_code
tran 0.1u $&finish 0 1u

* Interval k holds anodic code k, and interval 16 + k cathodic code k
let interval = 0
while interval < 32
  let stop_at  = (interval + 1) * hold_code
  let start_at = stop_at - window
  meas tran charge integ i(VE1) from=$&start_at to=$&stop_at
  let code = interval % 16
  if interval < 16
    let anodic_{$&code} = charge / window
  else
    let cathodic_{$&code} = charge / window
  end
  let interval = interval + 1
end

foreach phase anodic cathodic
  let code = 0
  while code < 16
    print {$phase}_{$&code} >> linearity_currents.txt
    let code = code + 1
  end
end
let source = anodic_15 * 1e6
let sink   = -cathodic_15 * 1e6
echo "fullscale_source_ua = $&source"
echo "fullscale_sink_ua = $&sink"
.endc
.end
