Included deck

.include cells/middle.spice
.include "$ROOT/tests/cases/include/cells/leaf.spice"

vdd vdd 0 {vdd}
