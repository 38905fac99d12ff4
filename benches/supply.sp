supply bench: supply current in the full-scale phases and between pulses
* ----------------------------------------------------------------------------
* supply.sp    VDD current plus IREF, full scale and idle
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice
.include $ROOT/benches/pulse_train.spice

* A longer period leaves 20 us between the release of SHORT at 389 us and
* the next pulse, so that the idle current is read as it stands between
* pulses. IREF draws from VDD, so the current of VDD holds it too.
.param period = 400u

.control
set num_threads = 1
tran 0.1u 400u 0 1u

* Full-scale phases
* An average whose window lies past the end of an aborted transient reads
* zero without an error, so the measure finish fails the run unless the
* transient reached its end.
meas tran finish   find i(VDD) at=399u
meas tran cathodic avg i(VDD) from=10u  to=110u
meas tran anodic   avg i(VDD) from=120u to=220u
let cathodic_ua = -cathodic * 1e6
let anodic_ua   = -anodic * 1e6
let fullscale   = cathodic_ua
if anodic_ua > cathodic_ua
  let fullscale = anodic_ua
end

* Idle, with SHORT and after its release
meas tran shorted avg i(VDD) from=370u to=388u
meas tran idle    avg i(VDD) from=395u to=399u
let idle_shorted_ua = -shorted * 1e6
let idle_ua         = -idle * 1e6

echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "fullscale_ua = $&fullscale"
echo "idle_shorted_ua = $&idle_shorted_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
