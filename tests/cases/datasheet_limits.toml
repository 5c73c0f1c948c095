# Corners and rows for the datasheet table tests

[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "range_low"
figure = "line.f_min_ghz"
max = 1.5
unit = "GHz"
about = "lowest clock frequency at which a band sets the line to half a period"

[[spec]]
name = "phase_spacing"
figure = "line_spacing.error_ps"
max = 8
unit = "ps"
samples = 30
about = "worst deviation of any phase from its ideal spacing"

[[spec]]
name = "static_phase_error"
figure = "loop.static_phase_error_ps"
max = 15
unit = "ps"
at = {fclk = [1.5e9, 2.0e9]}
about = "magnitude of the mean phase error in lock"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 160
unit = "mW"
corners = ["tt"]
at = {fclk = 2.0e9}
about = "both supplies, loop and four interpolators, in lock"

[[spec]]
name = "random_jitter"
figure = "jitter.rj_fs"
max = 300
unit = "fs"
stretch = true
about = "added random jitter per phase, an estimate"
