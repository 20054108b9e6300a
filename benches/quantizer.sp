* quantizer: thresholds from a clocked ramp over +-5 LSB at the summing node, decision delay and power

.include $ROOT/spice/quantizer.spice

.param cm = 0.6
.param nramp = 120
.include $ROOT/benches/quantizer_body.inc
