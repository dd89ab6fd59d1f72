[[spec]]
name   = "zero_anchor"
figure = "sweep.zero_offset_mv"
max    = 8
about  = "output with no input, less 0.85 V"

[[spec]]
name   = "test_pin_error"
figure = "testpin.error_mv"
max    = 10
about  = "test pin against the selected node"

[[spec]]
name   = "model_agreement"
figure = "model.error_mv"
max    = 10
about  = "model output against the transistors"
