runner bench whose transient has no maximum step
* ----------------------------------------------------------------------------
* two_fields.sp    bench with a tran line of two fields
* ----------------------------------------------------------------------------

.include "$ROOT/tests/cases/runner/load.spice"

.control
tran 50n 560u
write two_fields.raw
.endc
.end
