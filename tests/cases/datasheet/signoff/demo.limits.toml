# Limits of the datasheet test case
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.8
unit = "LSB"
about = "Monotonic, |DNL| over all 1024 codes"

[[spec]]
name = "fs_ratio"
figure = "fullscale.ratio"
min = 98
max = 102
about = "Full-scale ratio at both ends of VDDA"
at = {vdd = [1.62, 1.98]}
