Donacyc first-hold gain of the input and calibration paths

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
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
.param vdd=1.2
.option reltol=1e-4 method=gear

* Cycle n starts at the rising edge at 50 ns + n T. The mode bits change 12 ns after each falling
* edge, as the logic launches them. Cycles 1 to 4 warm up, then four sample cycles (5, 7, 9, 11)
* each take one input and the cycle after each holds it: VIN high, VIN low, VCAL straight and
* VCAL crossed.
.param t=333.33n h=166.67n e=12n r=1n
.param vin=0.0625 vcal=0.0625
.param c0={50n+h+e}
vavdd avdd 0 pwl(0 0 150n {vdd})
vdvdd dvdd 0 pwl(0 0 150n {vdd})
vrefp refp_s 0 pwl(0 0 150n {vdd/2+0.25})
rrefp refp_s vrefp 50
vrefn refn_s 0 pwl(0 0 150n {vdd/2-0.25})
rrefn refn_s vrefn 50
vcalp calp_s 0 pwl(0 0 150n {vdd/2+vcal})
rcalp calp_s vcalp 50
vcaln caln_s 0 pwl(0 0 150n {vdd/2-vcal})
rcaln caln_s vcaln 50

* input +-0.125 V differential, turned round in the hold of cycle 6
vinp inp_s 0 pwl(0 0 150n {vdd/2+vin} {50n+6*t+h} {vdd/2+vin} {50n+6*t+h+1n} {vdd/2-vin})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 0 150n {vdd/2-vin} {50n+6*t+h} {vdd/2-vin} {50n+6*t+h+1n} {vdd/2+vin})
rinn inn_s vinn 50

vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 165.67n 333.33n)
rclk clk_s clk 50
vpd pd_s 0 0
rpd pd_s pd 50
vlow low_s 0 0
rlow low_s low 50

* mode bits, switching in 1 ns as the logic's outputs do
vrun run_s 0 pwl(0 0 {c0} 0 {c0+r} {vdd})
rrun run_s run 50
vwarm warm_s 0 pwl(0 0 {c0} 0 {c0+r} {vdd} {c0+4*t} {vdd} {c0+4*t+r} 0)
rwarm warm_s warm 50
vsample sample_s 0 pwl(0 0 {c0+4*t} 0 {c0+4*t+r} {vdd} {c0+5*t} {vdd} {c0+5*t+r} 0
+ {c0+6*t} 0 {c0+6*t+r} {vdd} {c0+7*t} {vdd} {c0+7*t+r} 0
+ {c0+8*t} 0 {c0+8*t+r} {vdd} {c0+9*t} {vdd} {c0+9*t+r} 0
+ {c0+10*t} 0 {c0+10*t+r} {vdd} {c0+11*t} {vdd} {c0+11*t+r} 0)
rsample sample_s sample 50
vcalsel calsel_s 0 pwl(0 0 {c0+8*t} 0 {c0+8*t+r} {vdd})
rcalsel calsel_s calsel 50
vcalneg calneg_s 0 pwl(0 0 {c0+10*t} 0 {c0+10*t+r} {vdd})
rcalneg calneg_s calneg 50

xcore avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk pd
+ run sample calsel calneg warm low low h l adc_core
ch h 0 5f
cl l 0 5f

.control
save v(xcore.outp) v(xcore.outn)
* Hold the largest step at 2 ns: longer steps ending just before a clock edge stopped the run
* with "timestep too small" (note on the converter's time step).
tran 0.1n 4.3u 0 2n uic
let t = 333.33e-9
let h = 166.67e-9
let in_span = 4 * 0.0625
let cal_span = 4 * 0.0625

* Read each hold 5 ns before p1 ends, in cycles 6, 8, 10 and 12
let held = v(xcore.outp) - v(xcore.outn)
let in_high = 10
let in_low = 10
let cal_straight = 10
let cal_crossed = 10
let t_read = 50e-9 + 6 * t + h - 5e-9
meas tran in_high find held at=$&t_read
let t_read = 50e-9 + 8 * t + h - 5e-9
meas tran in_low find held at=$&t_read
let t_read = 50e-9 + 10 * t + h - 5e-9
meas tran cal_straight find held at=$&t_read
let t_read = 50e-9 + 12 * t + h - 5e-9
meas tran cal_crossed find held at=$&t_read

* Gains and offsets, printed only when every read ran
let reads = abs(vector(4))
let reads[0] = abs(in_high)
let reads[1] = abs(in_low)
let reads[2] = abs(cal_straight)
let reads[3] = abs(cal_crossed)
if vecmax(reads) lt 10
  let g_in = (in_high - in_low) / in_span
  let offset_in_mv = 1e3 * (in_high + in_low) / 2
  let g_cal = (cal_straight - cal_crossed) / cal_span
  let offset_cal_mv = 1e3 * (cal_straight + cal_crossed) / 2
  let gain_mismatch_pct = 100 * abs(g_in / g_cal - 1)
  echo "held $&in_high $&in_low $&cal_straight $&cal_crossed V"
  print g_in offset_in_mv g_cal offset_cal_mv gain_mismatch_pct
else
  echo "a read failed"
end
.endc
.end
