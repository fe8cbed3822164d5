Deck with an unknown subcircuit for the spice_run tests

.param vdd=1.2
vsupply supply 0 {vdd}
xmissing supply out no_such_cell

.control
op
print v(out)
.endc
.end
