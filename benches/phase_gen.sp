Donacyc phase generator, retiming and decision timing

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

* Cycle n starts at the rising edge at 50 ns + n T. The mode bits change 1 ns after each falling
* edge, as the logic launches them: cycle 1 warm-up, cycle 2 sample, cycles 3 to 5 decisions with
* the decision of cycle 5 forced to +1.
.param t=333.33n h=166.67n e=1n r=0.2n
vavdd avdd 0 pwl(0 0 150n {vdd})
vdvdd dvdd 0 pwl(0 0 150n {vdd})
vrefp refp_s 0 pwl(0 0 150n {vdd/2+0.25})
rrefp refp_s vrefp 50
vrefn refn_s 0 pwl(0 0 150n {vdd/2-0.25})
rrefn refn_s vrefn 50
vcalp calp_s 0 pwl(0 0 150n {vdd/2+0.0625})
rcalp calp_s vcalp 50
vcaln caln_s 0 pwl(0 0 150n {vdd/2-0.0625})
rcaln caln_s vcaln 50

* Input 0.15 V: cycle 3 decides +1 and leaves -0.2 V, so both decisions flip in cycle 4
vinp inp_s 0 pwl(0 0 150n {vdd/2+0.075})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 0 150n {vdd/2-0.075})
rinn inn_s vinn 50

vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 165.67n 333.33n)
rclk clk_s clk 50
vpd pd_s 0 0
rpd pd_s pd 50
vlow low_s 0 0
rlow low_s low 50

* mode bits, switching in 0.2 ns as the logic's outputs do in the converter benches
vrun run_s 0 pwl(0 0 {50n+h+e} 0 {50n+h+e+r} {vdd})
rrun run_s run 50
vwarm warm_s 0 pwl(0 0 {50n+h+e} 0 {50n+h+e+r} {vdd} {50n+t+h+e} {vdd} {50n+t+h+e+r} 0)
rwarm warm_s warm 50
vsample sample_s 0 pwl(0 0 {50n+t+h+e} 0 {50n+t+h+e+r} {vdd} {50n+2*t+h+e} {vdd} {50n+2*t+h+e+r} 0)
rsample sample_s sample 50
vforce force_s 0 pwl(0 0 {50n+4*t+h+e} 0 {50n+4*t+h+e+r} {vdd} {50n+5*t+h+e} {vdd} {50n+5*t+h+e+r} 0)
rforce force_s force 50
vfval fval_s 0 {vdd}
rfval fval_s fval 50

xcore avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk pd
+ run sample low low warm force fval h l adc_core
ch h 0 5f
cl l 0 5f

.control
save v(xcore.p1) v(xcore.p2) v(xcore.p1e) v(xcore.p2e) v(xcore.p2a) v(xcore.chtin) v(xcore.lat)
+ v(xcore.s_r) v(xcore.w_r) v(xcore.f_r) v(h) v(l) v(xcore.outp) v(xcore.outn)
+ v(xcore.dp) v(xcore.dn) v(xcore.xsub.xhigh.out_1) v(xcore.xsub.xhigh.out_2) v(xcore.xsub.xlow.out_1) v(xcore.xsub.xlow.out_2)
+ v(xcore.chtcm) v(xcore.boot)
tran 0.1n 2.2u 0 20n uic
let half = 0.6
let t = 333.33e-9
let first = 50e-9

* rising edges of cycles 3 and 4: p2e falls before p2, and the summing-node switch opens before
* Ch's top plate closes onto it
meas tran early2 trig v(xcore.p2e) val=half fall=1 td=1.05u targ v(xcore.p2) val=half fall=1 td=1.05u
meas tran gap_rise trig v(xcore.p2a) val=half fall=1 td=1.38u targ v(xcore.chtin) val=half rise=1 td=1.38u

* falling edge of cycle 3: p1e falls before p1, Ch's top plate opens before the capacitor
* pair closes onto the summing node, and the window from LAT to p2a, in which the comparators
* decide, is measured
meas tran early1 trig v(xcore.p1e) val=half fall=1 td=1.2u targ v(xcore.p1) val=half fall=1 td=1.2u
meas tran gap_fall trig v(xcore.chtin) val=half fall=1 td=1.2u targ v(xcore.p2a) val=half rise=1 td=1.2u
meas tran lat_at when v(xcore.lat)=half rise=1 td=1.2u
meas tran p2a_at when v(xcore.p2a)=half rise=1 td=1.2u
let split_high = abs(v(xcore.xsub.xhigh.out_1) - v(xcore.xsub.xhigh.out_2))
let split_low = abs(v(xcore.xsub.xlow.out_1) - v(xcore.xsub.xlow.out_2))
meas tran high_at when split_high=half rise=1 td=1.2u
meas tran low_at when split_low=half rise=1 td=1.2u
let decided_at = high_at
if low_at > high_at
  let decided_at = low_at
end

* retiming: each latched bit changes after p2 has fallen at the same rising edge
meas tran retime_warm trig v(xcore.p2) val=half fall=1 td=0.7u targ v(xcore.w_r) val=half fall=1 td=0.7u
meas tran retime_sample_on trig v(xcore.p2) val=half fall=1 td=0.7u targ v(xcore.s_r) val=half rise=1 td=0.7u
meas tran retime_sample_off trig v(xcore.p2) val=half fall=1 td=1.05u targ v(xcore.s_r) val=half fall=1 td=1.05u
meas tran retime_force_on trig v(xcore.p2) val=half fall=1 td=1.71u targ v(xcore.f_r) val=half rise=1 td=1.71u
meas tran retime_force_off trig v(xcore.p2) val=half fall=1 td=2.04u targ v(xcore.f_r) val=half fall=1 td=2.04u


* falling edge of cycle 4: both decisions flip (+1 in cycle 3, -1 now), and the DAC selection
* dn is settled before p2a rises
meas tran dn_at when v(xcore.dn)=half rise=1 td=1.54u
meas tran p2a_flip_at when v(xcore.p2a)=half rise=1 td=1.54u

* end of the sample cycle: Ch's top plate must stay open from its last fall until the input
* switch opens. A fall found before boot's with chtcm low when boot falls means it never closed
* again in between.
let boot_at = -1
let chtcm_at = -1
let chtcm_level = 2 * half
meas tran boot_at when v(xcore.boot)=half fall=1 td=1.0u
if boot_at > 0
  meas tran chtcm_at when v(xcore.chtcm)=half fall=last from=1.0u to=$&boot_at
  meas tran chtcm_level find v(xcore.chtcm) at=$&boot_at
end

let decision_ns = (decided_at - lat_at) * 1e9
let window_ns = (p2a_at - lat_at) * 1e9
let dac_margin_ns = (p2a_flip_at - dn_at) * 1e9
let early_ns = early1 * 1e9
if early2 < early1
  let early_ns = early2 * 1e9
end
let gap_ns = gap_rise * 1e9
if gap_fall < gap_rise
  let gap_ns = gap_fall * 1e9
end
let retime = retime_warm
if retime_sample_on < retime
  let retime = retime_sample_on
end
if retime_sample_off < retime
  let retime = retime_sample_off
end
if retime_force_on < retime
  let retime = retime_force_on
end
if retime_force_off < retime
  let retime = retime_force_off
end
let retime_ns = retime * 1e9
print decision_ns window_ns dac_margin_ns early_ns gap_ns retime_ns
if chtcm_at > 0
  if chtcm_level < half
    let sample_edge_ns = (boot_at - chtcm_at) * 1e9
    print sample_edge_ns
  end
end
.endc
.end
