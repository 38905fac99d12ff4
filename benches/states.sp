states bench: switch states, handover order and shorting of the channel
* ----------------------------------------------------------------------------
* states.sp    switch states, handover order and shorting
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice

.csparam edge = {edge}

* ----------------------------------------------------------------------------
* Control sequence
* ----------------------------------------------------------------------------

* Times in us. The run starts from the operating point, idle with SHORT, so
* the electrode starts discharged. SHORT falls at 5 and EN at 10, EN rises
* again at 15, and the bias has 16 us to settle. The standard pulse follows:
* cathodic 31 to 131, gap to 141, anodic to 241, SHORT 241.02 to 341. Both
* phases then rise together from idle at 343, SHORT comes and goes at 348
* and 353, and each phase in turn falls and rises again every 5 us, so that
* Both is entered from either phase and left to either. EN falls at 379 in
* the last cathodic phase.
VEN   EN       0 PWL(0 {vdd} 10u {vdd} {10u + edge} 0 15u 0 {15u + edge} {vdd}
+                    379u {vdd} {379u + edge} 0)
VSH   SHORT    0 PWL(0 {vdd} 5u {vdd} {5u + edge} 0
+                    241.02u 0 {241.02u + edge} {vdd} 341u {vdd} {341u + edge} 0
+                    348u 0 {348u + edge} {vdd} 353u {vdd} {353u + edge} 0)
VCAT  CATHODIC 0 PWL(0 0 31u 0 {31u + edge} {vdd} 131u {vdd} {131u + edge} 0
+                    343u 0 {343u + edge} {vdd} 364u {vdd} {364u + edge} 0
+                    369u 0 {369u + edge} {vdd})
VAN   ANODIC   0 PWL(0 0 141u 0 {141u + edge} {vdd} 241u {vdd} {241u + edge} 0
+                    343u 0 {343u + edge} {vdd} 354u {vdd} {354u + edge} 0
+                    359u 0 {359u + edge} {vdd} 374u {vdd} {374u + edge} 0)

.control
set num_threads = 1

* A 0.2 us maximum step: at 1 us the run stopped in five of nine corner and
* channel-variant runs, 2 to 3 us into a phase where an amplifier comes off
* its rail. The five corners ran through at 0.2 us as at 0.1 us.
let reached = 0
tran 0.1u 384u 0 0.2u
let reached = vecmax(time)
if reached lt 383.9u
  echo "run stopped at $&reached s"
  quit 1
end
let half = mean(v(vdd)) / 2
let points = length(time)

* ----------------------------------------------------------------------------
* Switch states
* ----------------------------------------------------------------------------

* Expected states, 1 for closed
*                                  check  SA SC PA PC HV HG SS
compose idle_short           values 4u     0  0  1  1  0  1  1
compose idle                 values 9u     0  0  1  1  0  1  0
compose off                  values 14u    0  0  1  1  0  1  1
compose cathodic             values 130u   0  1  1  0  1  0  0
compose gap                  values 140u   0  0  1  1  0  1  0
compose anodic               values 240u   1  0  0  1  0  1  0
compose short                values 340u   0  0  1  1  0  1  1
compose both                 values 347u   0  0  1  1  0  1  0
compose both_short           values 352u   0  0  1  1  0  1  1
compose cathodic_after_both  values 358u   0  1  1  0  1  0  0
compose both_after_cathodic  values 363u   0  0  1  1  0  1  0
compose anodic_after_both    values 368u   1  0  0  1  0  1  0
compose both_after_anodic    values 373u   0  0  1  1  0  1  0
compose cathodic_before_off  values 378u   0  1  1  0  1  0  0
compose en_low_in_phase      values 383u   0  0  1  1  0  1  1

let state_errors = 0
foreach state idle_short idle off cathodic gap anodic short both both_short
+ cathodic_after_both both_after_cathodic anodic_after_both both_after_anodic
+ cathodic_before_off en_low_in_phase
  let row = $state
  let moment = row[0]
  let column = 1
  foreach switch sa sc pa pc hv hg ss
    meas tran level find v(xdut.$switch) at=$&moment
    let closed = level gt half
    if closed ne row[column]
      let state_errors = state_errors + 1
      echo "mismatch: $state $switch"
    end
    let column = column + 1
  end
end

* ----------------------------------------------------------------------------
* Crossings at VDD/2
* ----------------------------------------------------------------------------

* Each interval between two time points in which a control crosses VDD/2
* holds the fraction of the interval at which it crosses, so that the level
* of any other control can be interpolated at that moment.
foreach switch sa sc pa pc hv hg ss
  let level    = v(xdut.$switch)
  let low      = level[0,points-2]
  let high     = level[1,points-1]
  let rise_$switch = (low le half) * (high gt half)
  let fall_$switch = (low gt half) * (high le half)
  let crossing = rise_$switch + fall_$switch
  let span     = crossing * (high - low) + 1 - crossing
  let fraction_$switch = crossing * (half - low) / span
  let before_$switch   = low
  let after_$switch    = high
end

* HV and HG closed together, counting a closed pair at the start too
let hv_closed = v(xdut.hv) gt half
let hg_closed = v(xdut.hg) gt half
let overlap = hv_closed * hg_closed
let overlap_steps = overlap[1,points-1] - overlap[0,points-2]
let overlap_starts = floor(mean(overlap_steps gt 0) * (points - 1) + 0.5)
let overlap_count = overlap[0] + overlap_starts

* SA and SC closed together
let sa_closed = v(xdut.sa) gt half
let sc_closed = v(xdut.sc) gt half
let phase_overlap = sa_closed * sc_closed
let phase_steps = phase_overlap[1,points-1] - phase_overlap[0,points-2]
let phase_starts = floor(mean(phase_steps gt 0) * (points - 1) + 0.5)
let phase_overlap_count = phase_overlap[0] + phase_starts

* ----------------------------------------------------------------------------
* Handover order
* ----------------------------------------------------------------------------

* Each row names a control, the edge at which it crosses VDD/2, and a
* control that must already have moved, with the state it must be in (1 for
* closed) at that crossing.
let order_errors = 0
let order_checks = 0
set record = ( )
*             control  edge  earlier  state
foreach field hv       rise  hg       0
+             sc       rise  hv       1
+             pc       fall  sc       1
+             sc       fall  pc       1
+             hv       fall  sc       0
+             hg       rise  hv       0
+             pa       fall  sa       1
+             sa       fall  pa       1
+             ss       rise  sa       0
+             ss       rise  sc       0
+             sa       rise  ss       0
+             sc       rise  ss       0
  set record = ( $record $field )
  if $#record eq 4
    let crossed  = $record[2]_$record[1]
    let fraction = fraction_$record[1]
    let low      = before_$record[3]
    let high     = after_$record[3]
    let earlier  = low + fraction * (high - low)
    let wrong    = crossed * ((earlier gt half) ne $record[4])
    let checked  = floor(mean(crossed) * (points - 1) + 0.5)
    let misorder = floor(mean(wrong) * (points - 1) + 0.5)
    if misorder gt 0
      echo "misordered: $record[1] $record[2] while $record[3] is not $record[4], $&misorder times"
    end
    let order_checks = order_checks + checked
    let order_errors = order_errors + misorder
    set record = ( )
  end
end

* Break-before-make
* HG starts closed and HV open, so the k-th closing of HV follows the k-th
* opening of HG, and the k-th closing of HG the k-th opening of HV. The
* sign of a dead time shows in order_errors and overlap_count, and the
* figure is the magnitude of the shortest.
let hv_closings = floor(mean(rise_hv) * (points - 1) + 0.5)
let hv_openings = floor(mean(fall_hv) * (points - 1) + 0.5)
let hg_closings = floor(mean(rise_hg) * (points - 1) + 0.5)
let hg_openings = floor(mean(fall_hg) * (points - 1) + 0.5)
let break_before_make = 1
let handovers = 0
let number = 1
while number le hv_closings
  if number le hg_openings
    meas tran dead trig v(xdut.hg) val=$&half fall=$&number
+   targ v(xdut.hv) val=$&half rise=$&number
    if dead lt break_before_make
      let break_before_make = dead
    end
    let handovers = handovers + 1
  end
  let number = number + 1
end
let number = 1
while number le hv_openings
  if number le hg_closings
    meas tran dead trig v(xdut.hv) val=$&half fall=$&number
+   targ v(xdut.hg) val=$&half rise=$&number
    if dead lt break_before_make
      let break_before_make = dead
    end
    let handovers = handovers + 1
  end
  let number = number + 1
end
let break_before_make_ns = abs(break_before_make) * 1e9

* ----------------------------------------------------------------------------
* Charge and supply
* ----------------------------------------------------------------------------

* Charge in the gap and on the capacitor
let cathodic_end = 131u + edge
let short_start  = 241.02u + edge
meas tran cathodic_charge integ i(VE1) from=31u           to=$&cathodic_end
meas tran gap_charge      integ i(VE1) from=$&cathodic_end to=141u
meas tran start_ec        find v(ec)   at=$&short_start
meas tran start_e2        find v(e2)   at=$&short_start
meas tran end_ec          find v(ec)   at=341u
meas tran end_e2          find v(e2)   at=341u
let cathodic_charge_nc = cathodic_charge * 1e9
let gap_charge_nc      = abs(gap_charge) * 1e9
let short_start_mv     = (start_ec - start_e2) * 1e3
let residual_mv        = abs(end_ec - end_e2) * 1e3

* Largest supply current in the 1 us after each edge of the sequence
let window = time lt 0
foreach moment 5u 10u 15u 31u 131u 141u 241u 241.02u 341u 343u 348u 353u
+ 354u 359u 364u 369u 374u 379u
  let window = window + (time ge $moment) * (time le $moment + 1u)
end
let inside = window gt 0
let drawn = -i(VDD)
let supply_spike_ma = vecmax(drawn * inside - (1 - inside)) * 1e3

echo "state_errors = $&state_errors"
echo "overlap_count = $&overlap_count"
echo "phase_overlap_count = $&phase_overlap_count"
echo "order_checks = $&order_checks"
echo "handovers = $&handovers"

* A count over no crossing at all would read as a pass, so order_errors and
* break_before_make_ns are left out when there was nothing to measure.
if order_checks gt 0
  echo "order_errors = $&order_errors"
end
if handovers gt 0
  echo "break_before_make_ns = $&break_before_make_ns"
end
echo "cathodic_charge_nc = $&cathodic_charge_nc"
echo "gap_charge_nc = $&gap_charge_nc"
echo "short_start_mv = $&short_start_mv"
echo "residual_mv = $&residual_mv"
echo "supply_spike_ma = $&supply_spike_ma"
.endc
.end
