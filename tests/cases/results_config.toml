# Results table test: the project's own rows
include = "tests/cases/results_limits.toml"

[[spec]]
name = "preset_step"
figure = "osc.preset_step_max_pct"
max = 6
unit = "%"

[[spec]]
name = "gate_start_clean"
figure = "gate.start_pulses"
max = 0

[[spec]]
name = "regulator_offset"
figure = "regulator.reg_error_mv"
min = -5
max = 5
unit = "mV"
samples = 3

[[spec]]
name = "ring_duty"
figure = "duty.duty_pct"
min = 42
max = 58
unit = "%"
samples = 3
