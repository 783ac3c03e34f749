fast_load test deck
.include $ROOT/tests/cases/datasheet/top.sp
* pump_core in a comment does not count
xdut vdd 0 vout top
.end
