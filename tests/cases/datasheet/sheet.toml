include = "tests/cases/datasheet/sheet.limits.toml"

[[cell]]
name = "pump_core"
layout = "build/pump_core.gds"

[[bench]]
name = "fast_load"
deck = "tests/cases/datasheet/fast_load.sp"

[[bench]]
name = "ctrl_power"
deck = "tests/cases/datasheet/ctrl_power.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "no corners"

[[spec]]
name = "ctrl_fast"
figure = "ctrl_power.power_fast_uw"
max = 40
unit = "uW"
corners = ["tt"]
reason = "typical only"
