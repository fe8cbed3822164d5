Deck whose measure fails for the spice_run tests

.param vdd=1.2
vsupply supply 0 pwl(0 0 1u {vdd})
rload supply 0 1k

.control
tran 10n 1u
meas tran late when v(supply)=5
print late
.endc
.end
