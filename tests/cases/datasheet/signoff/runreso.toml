include = "signoff/runreso.limits.toml"

[[bench]]
name = "tm"
command = "python3 -m meas.tm"

[[bench]]
name = "model"
command = "python3 -m model.bench"

[[bench]]
name = "ota1_loop"
command = "python3 -m meas.probe bench/ota1_loop.spice ota1"

[[bench]]
name = "quant_offset"
deck = "bench/quant_offset.spice"

[[bench]]
name = "int1_settle"
deck = "bench/int1_settle.spice"

[[spec]]
name = "int1_settle"
figure = "int1_settle.settle_ns"
max = 8.0
unit = "ns"
about = "settling to 0.1% | worse of two cases"

[[spec]]
name = "int1_settle_stretch"
figure = "int1_settle.settle_ns"
max = 6.0
unit = "ns"
stretch = true
