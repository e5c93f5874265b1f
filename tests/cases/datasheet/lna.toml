include = "tests/cases/datasheet/lna.limits.toml"

[library]
cells = ["amp"]
layout = "build/layout/{cell}.gds"
schematic = "ip/{cell}.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[spec]]
name = "current"
figure = "op.ic1_ma"
max = 3.74
unit = "mA"
about = "input HBT collector current"
