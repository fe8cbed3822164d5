Divider for the spice_run tests

.lib cornerRES.lib res_typ
.temp 85
.param vdd=1.2 ratio=0.25
.param top={1k*(1-ratio)/ratio}
.include ../build/netlist/ota.spice
.include sg13g2_stdcell.spice
.include spice_run_cells.inc
.option reltol=1e-4

* The supply comes from the header's vdd
vsupply supply 0 {vdd}
xdivider supply out spice_run_divider top={top}

.control
op
let vout = v(out)
print vout
echo "root $ROOT"
.endc
.end
