Donacyc converter: calibration alone

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include converter.inc
.param vdd=1.2
* xtrtol keeps the usual truncation tolerance that ngspice would cut to 1 for the d_cosim and
* bridge devices.
.option reltol=1e-4 method=gear
* The largest time step is 2 ns (the tran step): with 10 ns, runs stopped with "timestep too
* small" where a long step had landed just before a clock edge (note on the converter's
* time step in doc/failures).

* input idle at mid-scale; the calibration samples VCAL
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}
rinp inp_s vinp 50
rinn inn_s vinn 50

* converter awake throughout
rpd low_s pd 50

* the run ends after the commit has been logged, half a cycle after it
.control
save v(xadc.xcore.outp) v(xadc.xcore.outn) v(since_commit) v(cal_err)
set xtrtol=7
stop when v(since_commit) > 0.2
stop when v(cal_err) > 0.6
tran 2n 75u uic
rusage all
wrdata vout.dat v(xadc.xcore.outp)-v(xadc.xcore.outn)
.endc
.end
