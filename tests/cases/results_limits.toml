# Results table test: the specification's rows
[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "range_low"
figure = "osc.f_low_mhz"
max = 600
unit = "MHz"

[[spec]]
name = "range_high"
figure = "osc.f_high_mhz"
min = 900
unit = "MHz"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 10
unit = "ps rms"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 8
unit = "ps rms"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
