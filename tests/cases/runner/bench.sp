runner bench: two transients at different steps
* ----------------------------------------------------------------------------
* bench.sp    command bench for runner.test
* ----------------------------------------------------------------------------

.include "$ROOT/tests/cases/runner/load.spice"

.control
tran 50n 560u 0 0.1u
meas tran vmax max v(a) from=5u to=9u
tran 1u 1m 0 1u uic
.endc
.end
