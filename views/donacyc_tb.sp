Donacyc testbench: calibration and one DC level

* Load the kit's models and cells, found on the search path that views/.spiceinit sets from
* PDK_ROOT
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

* Load the macro and its cells (make netlists)
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/mdac_cap.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../spice/phase_gen.spice
.include ../spice/mdac.spice
.include ../spice/sub_adc.spice
.include ../spice/adc_core.spice
.include ../spice/donacyc.spice

.param vdd=1.2 level=0.1
.temp 27
.option reltol=1e-4 method=gear
* The largest time step (5 ns, in tran) stays below the logic's 12 ns output delay, because
* d_cosim cannot take back a step of the logic.

* Ramp the supplies from zero, because a direct operating point of the whole converter does
* not converge.
vavdd avdd 0 pwl(0 0 150n {vdd})
vdvdd dvdd 0 pwl(0 0 150n {vdd})

* Drive the input, references and calibration input through 50 ohm
vinp inp_s 0 pwl(0 0 150n {vdd/2+level/2})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 0 150n {vdd/2-level/2})
rinn inn_s vinn 50
vrefp refp_s 0 pwl(0 0 150n {vdd/2+0.25})
rrefp refp_s vrefp 50
vrefn refn_s 0 pwl(0 0 150n {vdd/2-0.25})
rrefn refn_s vrefn 50
vcalp calp_s 0 pwl(0 0 150n {vdd/2+0.0625})
rcalp calp_s vcalp 50
vcaln caln_s 0 pwl(0 0 150n {vdd/2-0.0625})
rcaln caln_s vcaln 50

* Hold the level on a node for the printout
vlevel level 0 {level}

* Clock at 3 MHz with 1 ns edges. Each edge has a corner at half the supply, where the logic's
* input bridge switches, so that a rejected time step never straddles a logic event.
vclk clk_s 0 pwl(0 0 50n 0 50.5n {vdd/2} 51n {vdd} 216.67n {vdd} 217.17n {vdd/2} 217.67n 0
+ 383.33n 0 r=50n)
rclk clk_s clk 50

* Release RESET_N at 200 ns, which starts the calibration
vreset reset_s 0 pwl(0 0 200n 0 201n {vdd})
rreset reset_s reset_n 50

* Hold PD and CAL low, one calibration round (CAL_AVG 0)
vlow low_s 0 0
rpd low_s pd 50
rcal low_s cal 50
ravg2 low_s cal_avg2 50
ravg1 low_s cal_avg1 50
ravg0 low_s cal_avg0 50

* Place the macro, each output loaded by 10 fF of wiring
xadc avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk reset_n pd cal cal_avg2 cal_avg1 cal_avg0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready cal_err donacyc
cload9 code9 0 10f
cload8 code8 0 10f
cload7 code7 0 10f
cload6 code6 0 10f
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cvalid valid 0 10f
cready ready 0 10f
ccalerr cal_err 0 10f

* Time the strobe: 1 V a microsecond on a bench capacitor while VALID and READY are high. The
* run stops 100 ns into the first strobe, when the code has settled.
bstrobe 0 since_valid i = (v(valid) > {vdd/2} && v(ready) > {vdd/2}) ? 1u : 0
cstrobe since_valid 0 1p

.control
set num_threads=1
* Keep the usual truncation tolerance, which ngspice would cut to 1 for the logic's devices
set xtrtol=7
save v(level) v(ready) v(cal_err) v(since_valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
stop when v(since_valid) > 0.1
stop when v(cal_err) > 0.6
tran 2n 70u 0 5n uic
rusage time accept rejected

* Read the code at the last point
let last = length(time) - 1
let ready = v(ready)[last] gt 0.6
let strobed = v(since_valid)[last] gt 0.1
if v(cal_err)[last] gt 0.6
  echo "donacyc_tb: the calibration failed (CAL_ERR)"
  quit 1
end
if ready = 0 or strobed = 0
  echo "donacyc_tb: no calibrated code within 70 us (check that the logic loaded)"
  quit 1
end
let high = 0.6
let code = 512 * (v(code9)[last] gt high) + 256 * (v(code8)[last] gt high)
let code = code + 128 * (v(code7)[last] gt high) + 64 * (v(code6)[last] gt high)
let code = code + 32 * (v(code5)[last] gt high) + 16 * (v(code4)[last] gt high)
let code = code + 8 * (v(code3)[last] gt high) + 4 * (v(code2)[last] gt high)
let code = code + 2 * (v(code1)[last] gt high) + (v(code0)[last] gt high)
let level = v(level)[last]
let ideal = 512 + 1024 * level
let at_us = time[last] * 1e6
echo "donacyc_tb: input $&level V differential, ideal code $&ideal"
echo "donacyc_tb: code $&code at $&at_us us"
quit 0
.endc
.end
