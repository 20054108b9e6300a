* quantizer with the summing node's common mode moved (signoff sets cm): thresholds from a shorter ramp

.include $ROOT/spice/quantizer.spice

.param nramp = 60
.include $ROOT/benches/quantizer_body.inc
