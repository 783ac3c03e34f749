kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
cap = "bcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
cap = "wcs"

[[spec]]
name = "vout_fast"
figure = "fast_load.vout_v"
min = 3.2
unit = "V"
about = "Vout at 50 uA in fast mode"

[[spec]]
name = "power_fast"
figure = "fast_load.power_uw"
max = 900
unit = "uW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "efficiency_mismatch"
figure = "fast_load.efficiency_pct"
min = 25
unit = "%"
samples = 2

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no corners"
