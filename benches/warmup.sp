Donacyc bias, VCMI, VCMO and OTA common mode after power-down release

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../build/netlist/mdac_cap.spice
.include ../spice/mdac.spice
.include parts.sp
.option reltol=1e-4 method=gear

* Timing: PD falls at 100 ns. The bias, VCMI and VCMO are read from 1.2 us later, and the OTA
* output common mode after three more warm-up cycles, 1 us on.
.param trelease=100n
.csparam t_bias={trelease+1.2u}
.csparam t_warm={trelease+2.2u}

* Supplies, references and inputs through 50 ohm
VDVDD dvdd 0 {vdd}
VAMDAC amdac 0 {vdd}
VREFP srefp 0 {vdd/2+0.25}
RREFP srefp vrefp 50
VREFN srefn 0 {vdd/2-0.25}
RREFN srefn vrefn 50
VMID smid 0 {vdd/2}
RMID smid vmid 50

* Controls through 50 ohm with 1 ns edges: PD released once, or held low throughout
VPD spd 0 pulse({vdd} 0 {trelease} 1n 1n 1 2)
RPD spd pdin 50
VON son 0 0
RON son onin 50
VHI shi 0 {vdd}
RHI shi hiin 50
XDPD pdin pd pdb dvdd 0 drv
XDON onin off on dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv

* Bias, OTA and MDAC in warm-up: OTA inputs and outputs reset, both CMFB switch sets closed, Ch,
* Cs and Cf bottom plates on the outputs. The bias and the OTA each have a supply of their own so
* that their currents can be read.
.subckt warm avdd_bias avdd_ota amdac pd pdb lo hi vmid vrefp vrefn
XB avdd_bias 0 pd pdb vbp vbn vcmi vcmo bias
XO avdd_ota 0 sumn sump outp outn vbp vbn vcmo pd pdb hi lo hi lo ota
XM amdac 0 vmid vmid vmid vmid vrefp vrefn vcmi vcmo sump sumn outp outn
+ lo hi lo hi lo hi hi lo hi lo hi lo hi lo lo hi lo hi lo hi hi lo mdac
.ends

* Released copy and the settled copy that never powers down
VBIASW abiasw 0 {vdd}
VOTAW aotaw 0 {vdd}
XW abiasw aotaw amdac pd pdb lo hi vmid vrefp vrefn warm
VBIASS abiass 0 {vdd}
VOTAS aotas 0 {vdd}
XS abiass aotas amdac off on lo hi vmid vrefp vrefn warm

.control
save i(vbiasw) i(votaw) i(vbiass) i(votas) v(xw.vcmi) v(xw.vcmo) v(xs.vcmi) v(xs.vcmo)
+ v(xw.outp) v(xw.outn) v(xs.outp) v(xs.outn) v(pd)
tran 1n 2.35u

* Largest difference between the copies from 1.2 us after the release to the end of the
* record, since the start-up can ring through the reading; a failed measure leaves its sentinel
let cm_w = (v(xw.outp) + v(xw.outn)) / 2
let cm_s = (v(xs.outp) + v(xs.outn)) / 2
let bias_ratio = abs(i(vbiasw) / i(vbiass) - 1)
let ota_ratio = abs(i(votaw) / i(votas) - 1)
let vcmi_difference = abs(v(xw.vcmi) - v(xs.vcmi))
let vcmo_difference = abs(v(xw.vcmo) - v(xs.vcmo))
let cm_difference = abs(cm_w - cm_s)
let cm_offset = cm_s - v(xs.vcmo)
let sentinel = 1e3
foreach name bias_error ota_error vcmi_error vcmo_error cm_error cm_offset_end
  let $name = sentinel
end
meas tran bias_error max bias_ratio from=$&t_bias to=$&t_warm
meas tran ota_error max ota_ratio from=$&t_bias to=$&t_warm
meas tran vcmi_error max vcmi_difference from=$&t_bias to=$&t_warm
meas tran vcmo_error max vcmo_difference from=$&t_bias to=$&t_warm
meas tran cm_error find cm_difference at=$&t_warm
meas tran cm_offset_end find cm_offset at=$&t_warm

let readings = vector(6)
let readings[0] = bias_error
let readings[1] = ota_error
let readings[2] = vcmi_error
let readings[3] = vcmo_error
let readings[4] = cm_error
let readings[5] = cm_offset_end

* Errors against the settled copy, printed only when every measure ran
if vecmax(abs(readings)) lt sentinel
  let current_error_pct = bias_error + (ota_error - bias_error) * (ota_error gt bias_error)
  let current_error_pct = current_error_pct * 100
  let vcmi_error_mv = vcmi_error * 1000
  let vcmo_error_mv = vcmo_error * 1000
  let cm_error_mv = cm_error * 1000
  let cm_offset_mv = cm_offset_end * 1000
  let bias_ua = -i(vbiass)[0] * 1e6
  let ota_ua = -i(votas)[0] * 1e6
  echo "settled currents: bias $&bias_ua uA, OTA $&ota_ua uA"
  echo "settled OTA output common mode less VCMO: $&cm_offset_mv mV"
  print current_error_pct vcmi_error_mv vcmo_error_mv cm_error_mv
else
  echo "a measure failed"
end
.endc
.end
