Donacyc converter: calibration alone

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include converter.inc
.param vdd=1.2
* xtrtol keeps the usual truncation tolerance that ngspice would cut to 1 for the d_cosim and
* bridge devices.
.option reltol=1e-4 method=gear
* The largest time step is 5 ns, shorter than the logic's 12 ns output delay. With 10 ns a
* calibration-only run stopped with "timestep too small" at a clock edge right after a long
* step. Against 2 ns, 5 ns moved the held residues of the calibration passes by at most
* 0.0011 LSB at tt, and a gated cycle takes about 150 accepted points instead of 245 (notes on
* the converter's time step and simulation cost in doc/failures).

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
tran 2n 75u 0 5n uic
rusage all
wrdata vout.dat v(xadc.xcore.outp)-v(xadc.xcore.outn)
.endc
.end
