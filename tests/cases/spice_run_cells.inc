* Cells of the spice_run tests: a divider with a 1 kohm bottom resistor
.subckt spice_run_divider in out top=3k
rtop in out {top}
rbottom out 0 1k
.ends
