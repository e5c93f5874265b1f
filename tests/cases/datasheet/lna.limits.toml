# Limits of a small amplifier, for tests/test_datasheet_table.tcl
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vdd_lv = 1.2}

[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 11
unit = "dB"
about = "S21 at 2.44 GHz"
at = {vdd = [2.35, 2.65], temp = [0, 70]}

[[spec]]
name = "bias"
figure = "op.vcb_v"
min = 0.15
max = 0.45
unit = "V"
about = "collector-base voltage, |delta| of the mirror"

[[spec]]
name = "model_gap"
figure = "model.iip3_delta_db"
min = -1
max = 1
unit = "dB"
about = "model less transistors"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 3
unit = "dB"
stretch = true
