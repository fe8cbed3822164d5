Donacyc converter: calibration, DC transfer and wake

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

* Eight differential levels within +-0.95 of full scale in a mixed order, one for each
* calibrated conversion. A level steps 20 ns after the sample cycle of its conversion has
* ended; conversion j samples in cycle 4 + 12 (j - 1) after the commit. The last level is held
* through power-down and wake. Each table ends on a flat segment, because pwl() carries the slope
* of its last segment on beyond it.
.param l0=0.07 l1=-0.475 l2=0.34 l3=-0.205 l4=0.475 l5=-0.07 l6=0.205 l7=-0.34
blevel level 0 v = pwl(v(since_commit), 0,{l0}, 1.6857,{l0}, 1.6867,{l1}, 5.6857,{l1},
+ 5.6867,{l2}, 9.6857,{l2}, 9.6867,{l3}, 13.6857,{l3}, 13.6867,{l4}, 17.6857,{l4},
+ 17.6867,{l5}, 21.6857,{l5}, 21.6867,{l6}, 25.6857,{l6}, 25.6867,{l7}, 1000,{l7})
binp inp_s 0 v = {vdd/2} + v(level)/2
binn inn_s 0 v = {vdd/2} - v(level)/2
rinp inp_s vinp 50
rinn inn_s vinn 50

* Power-down for 30 cycles from 20 ns after the rising edge that follows the eighth code's
* strobe (cycle 102 after the commit), which drops the conversion under way
bpd pd_s 0 v = pwl(v(since_commit), 0,0, 34.019,0, 34.020,{vdd}, 44.019,{vdd}, 44.020,0, 1000,0)
rpd pd_s pd 50

* The run ends half a cycle after the first strobe after the wake, 17 cycles after the release
.control
save v(vinp) v(vinn) v(xadc.xcore.outp) v(xadc.xcore.outn) v(since_commit) v(cal_err)
set xtrtol=7
stop when v(since_commit) > 49.9
stop when v(cal_err) > 0.6
tran 2n 130u 0 5n uic
rusage all
wrdata vin.dat v(vinp)-v(vinn)
wrdata vout.dat v(xadc.xcore.outp)-v(xadc.xcore.outn)
.endc
.end
