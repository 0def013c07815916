runreso summer gain and quantizer thresholds for the model, near the nominal thresholds
* 8 mV of x a cycle, over +-80 mV of x around each threshold
.param cycles=20 xspan=0.16
.include $ROOT/bench/threshold_ramp.spice
