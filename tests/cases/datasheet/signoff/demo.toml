include = "tests/cases/datasheet/signoff/demo.limits.toml"

[[cell]]
name = "cs_array"
layout = "build/layout/cs_array.gds"
schematic = "spice/cs_array.spice"

[[bench]]
name = "fullscale"
deck = "tests/cases/datasheet/benches/fullscale.sp"

[[bench]]
name = "logic"
command = "tb/run_logic.sh"
no_corners = "RTL"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Decoder bench mismatches"
corners = ["tt"]
reason = "RTL"
