Donacyc power-down current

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

* Supplies, references and inputs ramp up in 50 ns from a zero initial state, since a direct
* operating point of the core does not converge.
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {vdd})
vrefp refp_s 0 pwl(0 0 50n {vdd/2+0.25})
rrefp refp_s vrefp 50
vrefn refn_s 0 pwl(0 0 50n {vdd/2-0.25})
rrefn refn_s vrefn 50
vcalp calp_s 0 pwl(0 0 50n {vdd/2+0.0625})
rcalp calp_s vcalp 50
vcaln caln_s 0 pwl(0 0 50n {vdd/2-0.0625})
rcaln caln_s vcaln 50
vinp inp_s 0 pwl(0 0 50n {vdd/2+0.1})
rinp inp_s vinp 50
vinn inn_s 0 pwl(0 0 50n {vdd/2-0.1})
rinn inn_s vinn 50

* clock keeps running in power-down
vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 165.67n 333.33n)
rclk clk_s clk 50

* power-down from 1 us on; the logic holds RUN and every mode bit low in power-down
vpd pd_s 0 pwl(0 0 1u 0 1.001u {vdd})
rpd pd_s pd 50
vlow low_s 0 0
rlow low_s low 50

xcore avdd 0 dvdd 0 vinp vinn vrefp vrefn vcalp vcaln clk pd
+ low low low low low low low h l adc_core
ch h 0 5f
cl l 0 5f

.control
tran 10n 21u uic
* average over the last 5 us, after the floating charges have settled
meas tran iavdd avg i(vavdd) from=16u to=21u
meas tran idvdd avg i(vdvdd) from=16u to=21u
let idd_ua = -iavdd * 1e6
let dvdd_ua = -idvdd * 1e6
print idd_ua dvdd_ua
.endc
.end
