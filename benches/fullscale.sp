fullscale bench: mean electrode current of each full-scale phase
* ----------------------------------------------------------------------------
* fullscale.sp    full-scale source and sink current into 1 kOhm
* ----------------------------------------------------------------------------

.include $ROOT/benches/hookup.spice
.include $ROOT/benches/pulse_train.spice

* The mean runs from 20 us after each phase starts to its end, so that the
* edges stay out of it. The run stops as the anodic phase ends, because the
* handover and the shorting interval that follow carry no figure.
.control
set num_threads = 1
tran 0.1u 220u 0 1u
meas tran finish   find i(VE1) at=220u
meas tran cathodic avg i(VE1) from=30u  to=110u
meas tran anodic   avg i(VE1) from=140u to=220u
let source = anodic * 1e6
let sink   = -cathodic * 1e6
echo "source_ua = $&source"
echo "sink_ua = $&sink"
.endc
.end
