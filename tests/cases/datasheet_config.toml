include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "line_beta"
figure = "line.beta"
min = 0.225
max = 0.275
unit = ""
about = "span of each band from the delay ratio at the window ends"
