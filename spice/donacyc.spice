* Donacyc macro

* The analog core on transistors and the logic through d_cosim (Icarus). The logic's inputs
* switch at half the supply, and its outputs drive DVDD levels.
.subckt donacyc AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCALP VCALN CLK RESET_N PD CAL
+ CAL_AVG2 CAL_AVG1 CAL_AVG0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY CAL_ERR

* analog core
xcore AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCALP VCALN CLK PD
+ run sample calsel calneg warm force fval h l adc_core

* logic
abridge [CLK RESET_N PD CAL CAL_AVG0 CAL_AVG1 CAL_AVG2 h l]
+ [d_clk d_reset_n d_pd d_cal d_avg0 d_avg1 d_avg2 d_h d_l] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_l d_h d_avg2 d_avg1 d_avg0 d_cal d_pd d_reset_n d_clk]
+ [d_fval d_force d_warm d_calneg d_calsel d_sample d_run d_cal_err d_ready d_valid
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] donacyc_logic
* The logic's outputs come 12 ns after the clock edge that makes them, longer than any step of
* the benches (2 ns). d_cosim cannot take back a step of the logic; with an output delay shorter
* than the step that follows an input event it has to cut the analog step instead, and with 1 ns
* the whole-converter runs stopped with "timestep too small" at clock edges (note on the
* converter's time step in doc/failures). 12 ns is far inside the half cycle that the phase
* generator's latches allow the mode bits.
.model donacyc_logic d_cosim simulation="ivlng" delay=12n
+ sim_args=["$ROOT/build/rtl/donacyc_cosim.vvp"]

* Mode bits to the phase generator's latches and the drivers, and the pins. The mode bits
* change 12 ns after the falling CLK edge, while the latches are closed.
adrive [d_run d_sample d_calsel d_calneg d_warm d_force d_fval]
+ [run sample calsel calneg warm force fval] logic_out
aout [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_ready d_cal_err]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY CAL_ERR] logic_out
* The logic's outputs reach the latches and drivers with 1 ns edges, as the bench's own inputs and
* clock do. With 0.2 ns ideal ramps, mismatch sample 10 of the calibration-only bench stopped
* with "timestep too small" inside the ramp at the end of the warm-up (note on the converter's
* time step).
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends donacyc
