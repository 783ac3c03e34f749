ctrl_power test deck
* the pump_core is not in this deck
xdut vdd 0 ctrl_cells
.end
