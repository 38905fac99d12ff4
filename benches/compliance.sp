compliance bench: current change from 1 kOhm to 25 kOhm at codes 8 and 15
* ----------------------------------------------------------------------------
* compliance.sp    output current into 25 kOhm against 1 kOhm
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice
.include $ROOT/benches/pulse_train.spice

* Each transient stops as the anodic phase ends, because the handover and
* the shorting interval that follow carry no figure, and ends each phase's
* current as the mean of its last 5 us. At a 1 us maximum step a transient
* stopped at ff_cold_high and at sf and ran again at a smaller step; at
* 0.5 us none stopped at any corner.
.control
set num_threads = 1

* Code 8 into 1 kOhm
* An average whose window lies past the end of an aborted transient reads
* zero without an error, so the measure finish fails the run unless the
* transient reached the anodic phase's end.
alterparam code = 8
alterparam load = 1k
reset
tran 0.1u 220u 0 0.5u
meas tran finish   find i(VE1) at=220u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set code8_cathodic_low = "$&cathodic"
set code8_anodic_low   = "$&anodic"

* Code 8 into 25 kOhm
alterparam code = 8
alterparam load = 25k
reset
tran 0.1u 220u 0 0.5u
meas tran finish   find i(VE1) at=220u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set code8_cathodic_high = "$&cathodic"
set code8_anodic_high   = "$&anodic"

* Code 15 into 1 kOhm
alterparam code = 15
alterparam load = 1k
reset
tran 0.1u 220u 0 0.5u
meas tran finish   find i(VE1) at=220u
meas tran cathodic avg i(VE1) from=105u to=110u
meas tran anodic   avg i(VE1) from=215u to=220u
set fullscale_cathodic_low = "$&cathodic"
set fullscale_anodic_low   = "$&anodic"

* Code 15 into 25 kOhm
alterparam code = 15
alterparam load = 25k
reset
tran 0.1u 220u 0 0.5u
meas tran finish   find i(VE1) at=220u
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
