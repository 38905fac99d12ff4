idle operating point: the enabled channel between pulses, SHORT low and high
* ----------------------------------------------------------------------------
* idle_op.sp    operating point of the idle channel
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice

VEN   EN       0 {vdd}
VAN   ANODIC   0 0
VCAT  CATHODIC 0 0
VSH   SHORT    0 0

* Old plots go first, so that a failed operating point leaves no current
* to print and stops the run with an error instead.
.control
set num_threads = 1
destroy all
op
let short_low_ua = -i(VDD) * 1e6
echo "short_low_ua = $&short_low_ua"
alter VSH dc = $&v(vdd)
destroy all
op
let short_high_ua = -i(VDD) * 1e6
echo "short_high_ua = $&short_high_ua"
.endc
.end
