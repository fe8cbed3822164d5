* Converter testbench core

.include sg13g2_stdcell.spice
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

* Supplies, analog and digital apart. They ramp up in 150 ns from a zero initial state, since a
* direct operating point of the whole converter does not converge.
vavdd avdd 0 pwl(0 0 150n {vdd})
vdvdd dvdd 0 pwl(0 0 150n {vdd})

* references and calibration input, through 50 ohm
vrefp refp_s 0 pwl(0 0 150n {vdd/2+0.25})
rrefp refp_s vrefp 50
vrefn refn_s 0 pwl(0 0 150n {vdd/2-0.25})
rrefn refn_s vrefn 50
vcalp calp_s 0 pwl(0 0 150n {vdd/2+0.0625})
rcalp calp_s vcalp 50
vcaln caln_s 0 pwl(0 0 150n {vdd/2-0.0625})
rcaln caln_s vcaln 50

* 3 MHz clock, first rising edge at 50 ns, 1 ns edges. Each edge has a corner at half the supply,
* where the logic's input bridge switches, so that the step that carries CLK across it starts at
* a breakpoint and is short. d_cosim cannot take back the logic when a step is rejected, and with
* a plain pulse the calibration-only runs stopped with "timestep too small" in the step that would
* have crossed half the supply (note on the converter's time step).
vclk clk_s 0 pwl(0 0 50n 0 50.5n {vdd/2} 51n {vdd} 216.67n {vdd} 217.17n {vdd/2} 217.67n 0
+ 383.33n 0 r=50n)
rclk clk_s clk 50

* reset released at 200 ns, after the edge that starts cycle 0
vreset reset_s 0 pwl(0 0 200n 0 201n {vdd})
rreset reset_s reset_n 50

* no calibration request, one calibration round
vlow low_s 0 0
rcal low_s cal 50
ravg0 low_s cal_avg0 50
ravg1 low_s cal_avg1 50
ravg2 low_s cal_avg2 50

* the macro, its outputs loaded by 10 fF of wiring each (estimate)
xadc avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk reset_n pd cal cal_avg2 cal_avg1 cal_avg0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready cal_err donacyc
cvalid valid 0 10f
cready ready 0 10f
ccalerr cal_err 0 10f
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

* Time since the commit: 1 V a microsecond on a bench-side capacitor, charged while READY is
* high. The logic's schedule after a commit is fixed (three warm-up cycles, then 12-cycle
* conversions), so the DC levels, PD and the end of each run are placed on this time.
bcommit 0 since_commit i = v(ready) > {vdd/2} ? 1u : 0
ccommit since_commit 0 1p
