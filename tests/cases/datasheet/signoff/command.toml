include = "tests/cases/datasheet/signoff/demo.limits.toml"

[[cell]]
name = "cs_array"
layout = "build/layout/cs_array.gds"
schematic = "spice/cs_array.spice"

[[cell]]
name = "bias_gen"
schematic = "spice/bias_gen.spice"

[[bench]]
name = "ramp"
command = "python3 -m soard.dacramp"
cell = ["cs_array", "bias_gen"]

[[bench]]
name = "bias"
command = "python3 -m soard.biasrun"
cell = "bias_gen"

[[bench]]
name = "model"
command = "python3 -m soard.model bench"
cell = ["cs_array", "bias_gen"]

[[spec]]
name = "ramp_typical"
figure = "ramp.inl64_lsb"
max = 1.5
unit = "LSB"
about = "Coarse ramp |INL| over 64 codes"
corners = ["tt"]
reason = "typical run"

[[spec]]
name = "bias_vbp"
figure = "bias.vbp_v"
min = 0.2
unit = "V"
about = "Source gate bias VBP"
