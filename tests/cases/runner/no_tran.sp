runner bench without a transient
* ----------------------------------------------------------------------------
* no_tran.sp    bench with an operating point only
* ----------------------------------------------------------------------------

.include "$ROOT/tests/cases/runner/load.spice"

.control
op
.endc
.end
