* Donacyc macro

* The analog core on transistors and the logic through d_cosim (Icarus). The logic's inputs
* switch at half the supply, and its outputs drive the nodes through kit buffers on DVDD.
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
* The logic's outputs come 12 ns after the clock edge that makes them, longer than the largest
* step of the benches (5 ns). d_cosim cannot take back a step of the logic; with an output delay
* shorter than the step that follows an input event it has to cut the analog step instead (note
* on the converter's time step in doc/failures). 12 ns is far inside the half cycle that the
* phase generator's latches allow the mode bits.
.model donacyc_logic d_cosim simulation="ivlng" delay=12n
+ sim_args=["$ROOT/build/rtl/donacyc_cosim.vvp"]

* Mode bits to the phase generator's latches and the drivers, and the pins. The mode bits
* change 12 ns after the falling CLK edge, while the latches are closed.
adrive [d_run d_sample d_calsel d_calneg d_warm d_force d_fval]
+ [logic_run logic_sample logic_calsel logic_calneg logic_warm logic_force logic_fval] logic_out
aout [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_ready d_cal_err]
+ [logic_code9 logic_code8 logic_code7 logic_code6 logic_code5 logic_code4 logic_code3
+ logic_code2 logic_code1 logic_code0 logic_valid logic_ready logic_cal_err] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Drive every output of the logic through a kit buffer, as its own output cells would. Straight
* from the bridge, an ideal source drove the nodes, and mismatch sample 6 of the calibration-only
* bench stopped with "timestep too small" in the bridge's ramp at the end of pass n (note on the
* converter's time step).
xbufrun run logic_run DVDD DVSS sg13g2_buf_1
xbufsample sample logic_sample DVDD DVSS sg13g2_buf_1
xbufcalsel calsel logic_calsel DVDD DVSS sg13g2_buf_1
xbufcalneg calneg logic_calneg DVDD DVSS sg13g2_buf_1
xbufwarm warm logic_warm DVDD DVSS sg13g2_buf_1
xbufforce force logic_force DVDD DVSS sg13g2_buf_1
xbuffval fval logic_fval DVDD DVSS sg13g2_buf_1
xbufcode9 CODE9 logic_code9 DVDD DVSS sg13g2_buf_1
xbufcode8 CODE8 logic_code8 DVDD DVSS sg13g2_buf_1
xbufcode7 CODE7 logic_code7 DVDD DVSS sg13g2_buf_1
xbufcode6 CODE6 logic_code6 DVDD DVSS sg13g2_buf_1
xbufcode5 CODE5 logic_code5 DVDD DVSS sg13g2_buf_1
xbufcode4 CODE4 logic_code4 DVDD DVSS sg13g2_buf_1
xbufcode3 CODE3 logic_code3 DVDD DVSS sg13g2_buf_1
xbufcode2 CODE2 logic_code2 DVDD DVSS sg13g2_buf_1
xbufcode1 CODE1 logic_code1 DVDD DVSS sg13g2_buf_1
xbufcode0 CODE0 logic_code0 DVDD DVSS sg13g2_buf_1
xbufvalid VALID logic_valid DVDD DVSS sg13g2_buf_1
xbufready READY logic_ready DVDD DVSS sg13g2_buf_1
xbufcalerr CAL_ERR logic_cal_err DVDD DVSS sg13g2_buf_1
.ends donacyc
