.subckt top vdd vss vout
xcore vdd vss vout pump_core
.ends
