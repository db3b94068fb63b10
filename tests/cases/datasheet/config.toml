include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "gap"
figure = "clock.gap_ps"
min = 100
unit = "ps"
