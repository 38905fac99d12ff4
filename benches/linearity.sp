linearity bench: electrode current of every code in both polarities
* ----------------------------------------------------------------------------
* linearity.sp    settled DAC currents into 1 kOhm alone, two transients
* ----------------------------------------------------------------------------

* One transient for each polarity steps through the codes, each held for
* 5 us. Each code's current is its mean over the last 1 us of its interval,
* and goes to linearity_currents.txt in the run's folder as
* 'anodic_3 = 1.92e-05' for benches/linearity.py. A DC solve of each code
* took gmin stepping at every change of code, about 800 Newton iterations a
* point; the transient steps through the same codes in about a third of the
* time, and its figures lie within 0.0007 LSB of the DC solves'.
.include $ROOT/benches/hookup.spice

* A 1 mOhm bypass across the electrode capacitor, which would block the DC
* current; the hook-up's resistor of 1 kOhm stays.
RBY   EC       E2 1m

* Phase, SHORT released
.param anodic    = 1
.param hold_code = 5u
.param window    = 1u
VEN   EN       0 {vdd}
VSH   SHORT    0 0
VAN   ANODIC   0 {vdd * anodic}
VCAT  CATHODIC 0 {vdd * (1 - anodic)}

.csparam high      = {vdd}
.csparam hold_code = {hold_code}
.csparam window    = {window}
.csparam edge      = {edge}

.control
set num_threads = 1
set numdgt = 10
set high   = "$&high"
shell rm -f linearity_currents.txt

* The polarity changes between two transients, each from its own operating
* point. Within one transient the handover through the control's delay
* chains took a third of all time points.
foreach polarity 1 0
  set phase = anodic
  if $polarity eq 0
    set phase = cathodic
    alterparam anodic = 0
    reset
  end

  * The codes follow the Gray code, so that one bit switches at each step;
  * bit k rises after 2^k intervals and stays high for 2^(k+1) of every 2^(k+2).
  let bit = 0
  while bit < 4
    let width = hold_code * 2 ^ bit
    let delay = width
    let pulse_width = 2 * width - edge
    let period = 4 * width
    alter @VC{$&bit}[pulse] = [ 0 $high $&delay $&edge $&edge $&pulse_width $&period ]
    let bit = bit + 1
  end

  * A truncation tolerance of 20 in place of 7 took 29 % fewer time points
  * at the code edges, and moved no figure of 41 runs at tt by more than
  * 1e-5 LSB, as the currents are read from settled intervals. At 50 a
  * transient stopped at a code edge.
  option trtol=20
  let finish = 16 * hold_code
  tran 0.1u $&finish 0 1u

  * Interval k holds code k xor k/2
  let interval = 0
  while interval < 16
    let stop_at  = (interval + 1) * hold_code
    let start_at = stop_at - window
    meas tran charge integ i(VE1) from=$&start_at to=$&stop_at
    let code = 0
    let bit = 0
    while bit < 4
      let code = code + 2 ^ bit * (floor((interval + 2 ^ bit) / 2 ^ (bit + 1)) % 2)
      let bit = bit + 1
    end
    let {$phase}_{$&code} = charge / window
    let interval = interval + 1
  end

  let code = 0
  while code < 16
    print {$phase}_{$&code} >> linearity_currents.txt
    let code = code + 1
  end
  if $polarity eq 0
    let sink = -cathodic_15 * 1e6
    set sink_ua = "$&sink"
  else
    let source = anodic_15 * 1e6
    set source_ua = "$&source"
  end
end

echo "fullscale_source_ua = $source_ua"
echo "fullscale_sink_ua = $sink_ua"
.endc
.end
