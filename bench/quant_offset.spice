quantizer threshold offset, summer and quantizer on the real clock phases
.param cycles=15 xspan=0.36
.include $ROOT/bench/threshold_ramp.spice
