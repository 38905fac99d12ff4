runner bench without a control section
* ----------------------------------------------------------------------------
* no_control.sp    bench with a dot transient, no control
* ----------------------------------------------------------------------------

.include "$ROOT/tests/cases/runner/load.spice"

.tran 50n 560u 0 0.1u
.end
