Donacyc demonstration: calibration and three DC levels

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include converter.inc
.param vdd=1.2
.option reltol=1e-4 method=gear
* The largest time step is 5 ns, shorter than the logic's 12 ns output delay. With 10 ns a
* calibration-only run stopped with "timestep too small" at a clock edge right after a long
* step. Against 2 ns, 5 ns moved the held residues of the calibration passes by at most
* 0.0011 LSB at tt, and a gated cycle takes about 150 accepted points instead of 245 (notes on
* the converter's time step and simulation cost in doc/failures).

* -0.3, +0.1 and +0.4 V differential, one for each of the first three calibrated conversions
blevel level 0 v = pwl(v(since_commit), 0,-0.3, 1.6857,-0.3, 1.6867,0.1, 5.6857,0.1, 5.6867,0.4, 1000,0.4)
binp inp_s 0 v = {vdd/2} + v(level)/2
binn inn_s 0 v = {vdd/2} - v(level)/2
rinp inp_s vinp 50
rinn inn_s vinn 50
rpd low_s pd 50

* the run ends half a cycle after the third code's strobe
.control
save v(vinp) v(vinn) v(since_commit) v(cal_err)
set xtrtol=7
stop when v(since_commit) > 13.9
stop when v(cal_err) > 0.6
tran 2n 90u 0 5n uic
meas tran commit_at when v(since_commit)=0.01 rise=1
let commit_us = commit_at * 1e6
print commit_us
.endc
.end
