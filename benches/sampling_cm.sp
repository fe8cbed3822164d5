Donacyc first hold with the input common mode off mid-supply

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
.param input_cm_offset=0
.option reltol=1e-4 method=gear

* Cycle n starts at the rising edge at 50 ns + n T, and the mode bits change 1 ns after each
* falling edge, as the logic launches them: cycles 1 to 3 warm up, cycle 4 samples and cycle 5
* holds. The hold is read 2 ns before CLK falls, while Ch's top plate is still on the OTA input,
* and the input common mode is also read 20 ns after the hold starts.
.param t=333.33n h=166.67n e=1n r=1n
.param vid=0.4
.csparam supply={vdd}
.csparam t_start={50n+5*t+20n}
.csparam t_hold={50n+5*t+h-2n}
.csparam t_stop={50n+5*t+h+10n}

* supplies, references and calibration input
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

* DC input of 0.4 V, its common mode moved by input_cm_offset
vinp inp_s 0 pwl(0 0 150n {vdd/2+input_cm_offset+vid/2})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 0 150n {vdd/2+input_cm_offset-vid/2})
rinn inn_s vinn 50

* clock and static controls
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 165.67n 333.33n)
rclk clk_s clk 50
vpd pd_s 0 0
rpd pd_s pd 50
vlow low_s 0 0
rlow low_s low 50

* mode bits
vrun run_s 0 pwl(0 0 {50n+h+e} 0 {50n+h+e+r} {vdd})
rrun run_s run 50
vwarm warm_s 0 pwl(0 0 {50n+h+e} 0 {50n+h+e+r} {vdd} {50n+3*t+h+e} {vdd} {50n+3*t+h+e+r} 0)
rwarm warm_s warm 50
vsample sample_s 0 pwl(0 0 {50n+3*t+h+e} 0 {50n+3*t+h+e+r} {vdd} {50n+4*t+h+e} {vdd} {50n+4*t+h+e+r} 0)
rsample sample_s sample 50

* core, with the logic's inputs as its H and L load
xcore avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk pd
+ run sample low low warm low low h l adc_core
ch h 0 5f
cl l 0 5f

.control
save v(vinp) v(vinn) v(xcore.outp) v(xcore.outn) v(xcore.ota_inp) v(xcore.ota_inn) v(xcore.vcmi)
+ v(xcore.vcmo) v(xcore.chtin)
tran 0.1n $&t_stop 0 20n uic

* Read the first hold; a measure that fails leaves its sentinel
let input_difference = v(vinp) - v(vinn)
let output_difference = v(xcore.outp) - v(xcore.outn)
let input_cm = (v(xcore.ota_inp) + v(xcore.ota_inn)) / 2
let output_cm = (v(xcore.outp) + v(xcore.outn)) / 2
let sentinel = 1e3
foreach name vin_hold vout_hold cm_hold vcmi_hold vcmo_hold chtin_hold cm_start out_cm_hold
  let $name = sentinel
end
meas tran vin_hold find input_difference at=$&t_hold
meas tran vout_hold find output_difference at=$&t_hold
meas tran cm_hold find input_cm at=$&t_hold
meas tran vcmi_hold find v(xcore.vcmi) at=$&t_hold
meas tran vcmo_hold find v(xcore.vcmo) at=$&t_hold
meas tran chtin_hold find v(xcore.chtin) at=$&t_hold
meas tran cm_start find input_cm at=$&t_start
meas tran out_cm_hold find output_cm at=$&t_hold

let readings = vector(8)
let readings[0] = vin_hold
let readings[1] = vout_hold
let readings[2] = cm_hold
let readings[3] = vcmi_hold
let readings[4] = vcmo_hold
let readings[5] = chtin_hold
let readings[6] = cm_start
let readings[7] = out_cm_hold

* Print only when every measure ran and Ch's top plate was on the OTA input at the reading
if vecmax(abs(readings)) lt sentinel
  if chtin_hold gt supply / 2
    let error_mv = (vout_hold - vin_hold) * 1000
    let cm_shift_mv = (cm_hold - vcmi_hold) * 1000
    let output_cm_mv = (out_cm_hold - vcmo_hold) * 1000
    let input_cm_v = cm_hold
    let vcmi_v = vcmi_hold
    echo "held $&vout_hold V for $&vin_hold V, VCMO $&vcmo_hold V"
    echo "OTA input common mode $&cm_start V 20 ns into the hold, $&cm_hold V at its end"
    print error_mv cm_shift_mv output_cm_mv input_cm_v vcmi_v
  else
    echo "Ch top plate off the OTA input at the reading"
  end
else
  echo "a measure failed"
end
.endc
.end
