Donacyc converter: calibrated conversion of a sine and active power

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
.csparam supply={vdd}

* -1 dBFS tone at 116.76 kHz: 0.4456 V differential peak on a 0.5 V full scale
vinp inp_s 0 sin({vdd/2} 0.2228 116.76k 0 0 0)
vinn inn_s 0 sin({vdd/2} -0.2228 116.76k 0 0 0)
rinp inp_s vinp 50
rinn inn_s vinn 50

* converter awake throughout
rpd low_s pd 50

* The run ends half a cycle after the eighth calibrated code's strobe. Power is averaged over
* conversions 2 to 7, from sample cycle to sample cycle.
.control
save v(vinp) v(vinn) v(since_commit) v(cal_err) v(xadc.xcore.s_r) i(vavdd) i(vdvdd)
set xtrtol=7
stop when v(since_commit) > 33.9
stop when v(cal_err) > 0.6
tran 2n 110u 0 5n uic
rusage all
wrdata vin.dat v(vinp)-v(vinn)
meas tran start when v(since_commit)=4.34
meas tran stop when v(since_commit)=28.34
meas tran iavdd avg i(vavdd) from=$&start to=$&stop
meas tran idvdd avg i(vdvdd) from=$&start to=$&stop
let active_mw = -(iavdd + idvdd) * supply * 1e3
let span_us = (stop - start) * 1e6
print span_us active_mw
.endc
.end
