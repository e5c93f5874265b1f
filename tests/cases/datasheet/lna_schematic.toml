include = "tests/cases/datasheet/lna.limits.toml"

[[spec]]
name = "current"
figure = "op.ic1_ma"
max = 3.74
unit = "mA"
