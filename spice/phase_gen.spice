* Phase generator

* The logic launches its mode bits on the falling CLK edge. Each retiming latch opens only
* once p2 has fallen after the rising edge, so a mode change can never race the early phase
* that ends sampling. CALSEL, CALNEG and FVAL need no latch, because the logic holds them
* through a whole pass. With RUN low both phases stay low and LAT stays high.
.subckt phase_gen DVDD DVSS CLK RUN SAMPLE WARM FORCE P1 P2 P1E P2E LAT SAMPLE_R WARM_R FORCE_R
+ ACT RST

* clock input
xclkb clkb CLK DVDD DVSS sg13g2_inv_1
xclkd clkd clkb DVDD DVSS sg13g2_inv_1

* latch gate, open while CLK is high and p2 has fallen
xgate gate P2 clkd DVDD DVSS sg13g2_nor2b_1

* retime RUN
xlrun run_r RUN gate DVDD DVSS sg13g2_dlhq_1
xrunb runb run_r DVDD DVSS sg13g2_inv_1

* The mode latches open only in cycles that run, so nothing but the clock input and the RUN
* latch switches while the logic computes. Their reset clears them once RUN has gone low,
* which is after p2 of the last running cycle has fallen.
xgatemode gate_mode gate RUN DVDD DVSS sg13g2_and2_1
xlsample SAMPLE_R SAMPLE gate_mode run_r DVDD DVSS sg13g2_dlhrq_1
xlwarm WARM_R WARM gate_mode run_r DVDD DVSS sg13g2_dlhrq_1
xlforce FORCE_R FORCE gate_mode run_r DVDD DVSS sg13g2_dlhrq_1

* cycle kind: ACT in decision cycles, RST in warm-up and sample cycles
xact ACT SAMPLE_R WARM_R DVDD DVSS sg13g2_nor2_1
xrst RST ACT DVDD DVSS sg13g2_inv_1

* p1e rises a buffer and a gate after p2 has fallen and falls at once with CLK; p1 trails p1e
* by a buffer, so top plates open before bottom plates
xp2late p2_late P2 DVDD DVSS sg13g2_buf_1
xa1 P1E clkb p2_late runb DVDD DVSS sg13g2_nor3_2
xp1 P1 P1E DVDD DVSS sg13g2_buf_2

* Comparators latch about 0.4 ns after p1 falls, once their threshold networks hold, so each
* decision is made in the gap before p2 (the DAC) starts. One delay cell sets that time.
xlatd lat_d P1 DVDD DVSS sg13g2_dlygate4sd3_1
xlat LAT lat_d RST DVDD DVSS sg13g2_nor2_1

* p2 rises after the decision: an rppd and cap_cmim delay both of its edges. 10 kohm and 150 fF
* give the comparators 1.7 ns (ff_hot) to 4.0 ns (ss_cold) from LAT to p2, against a decision
* of 1.1 ns at 1 mV at ss_cold. An AND of the delayed and the undelayed signal, which let p2
* fall at once, stopped short converter runs with "timestep too small" where this form ran on.
xa2 a2 clkd lat_d runb DVDD DVSS sg13g2_nor3_1
xr2 a2 d2 DVSS rppd w=0.5e-6 l=19e-6 m=1 b=0
xc2 d2 DVSS cap_cmim w=10e-6 l=10e-6 m=1
xe2 e2 d2 DVDD DVSS sg13g2_inv_1
xe2b P2E e2 DVDD DVSS sg13g2_inv_2
xp2 P2 P2E DVDD DVSS sg13g2_buf_2
.ends phase_gen
