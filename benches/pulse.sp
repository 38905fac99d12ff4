pulse bench: settling, ripple and rail excursion of the electrode current
* ----------------------------------------------------------------------------
* pulse.sp    output stage over repeated pulses, no numerical damping
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice
.include $ROOT/benches/pulse_train.spice

* Second-order Gear steps of at most 50 ns, so that a ringing loop shows as
* it would on a real bench instead of being damped by the integrator. The
* trapezoidal rule rang point to point on the switch gates at every phase
* end and stopped with the solution turned NaN. At the default trtol of 7
* the Gear steps stopped a few ns into a delay stage's edge at three
* corners, at every maximum step down to 12.5 ns; trtol=1 ran through.
.options method=gear maxord=2 trtol=1

* One case a run: benches/pulse.py sets code and load and replaces the
* stop time and the raw file's name for each of its four cases. It saves
* every node of the netlist that it runs on, schematic or extraction, and
* fails when a raw file lacks one, because ngspice drops the .save of an
* unknown node without an error. The two pulses carry the state of the
* first into the second.
.control
set num_threads = 1
set filetype    = binary
tran 50n 541u 0 50n
write pulse_fullscale_1k.raw
.endc
.end
