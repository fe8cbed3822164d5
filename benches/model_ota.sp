Donacyc OTA gain against output swing for the model

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice
.option reltol=1e-4 method=gear

* The OTA is open loop in the CMFB state of flip-around and loaded by 1.2 pF per output. The CMFB
* charges are given for DC by 1 GH inductors from ideal sources, as in the ota_gain bench, and a
* differential source sweeps the inputs around VCMI.
VAVDD avdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VCMA cma 0 0
VCMAB cmab 0 {vdd}
VCMB cmb 0 {vdd}
VCMBB cmbb 0 0
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
EIP inp vcmi vd 0 0.5
EIN inn vcmi vd 0 -0.5
VD vd 0 0
XO avdd 0 inp inn outp outn vbp vbn vcmo pd pdb cma cmab cmb cmbb ota
CLP outp 0 1.2p
CLN outn 0 1.2p
E2 e2 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(vbn)'
L2 e2 xo.vctl2 1e9
E1 e1 0 vol='(v(xo.o1p)+v(xo.o1n))/2'
L1 e1 xo.vctl1 1e9

* The bench has a second DC state with VCMO in the top rail and the CMFB following it. A sweep
* that started 0.3 mV off zero found it at ss_hot, so VCMO is set near mid-supply for the first
* point, and each sweep checks VCMO where the output crosses zero.
.nodeset v(vcmo)={vdd/2}
.csparam supply={vdd}

.control
* The model takes the large-signal gain A(V) = V / (vid(V) - vid(0)) at differential outputs V of
* 0, +-0.1 to +-0.8 V, with vid(V) the input that gives V. Each sweep starts just across zero and
* runs outward, since one that starts with the outputs in a rail can leave the common-mode loop
* of the bench in a false state. A missed level fails its measure and voids the run.

* Positive side, and the gain at zero
dc VD -0.0003 0.02 0.000002
let vod = v(outp) - v(outn)
let gain = deriv(vod)
meas dc zero_positive when vod=0
meas dc gain_zero find gain when vod=0
meas dc vcmo_positive find v(vcmo) when vod=0
let ota_gain_db_0 = db(gain_zero)
print ota_gain_db_0
foreach level 100 200 300 400 500 600 700 800
  let target = $level / 1000
  meas dc vid_p$level when vod=$&target
  let ota_gain_db_p$level = db(target / (vid_p$level - zero_positive))
  print ota_gain_db_p$level
end
* Keep the zero of this sweep past the next, which opens a plot of its own
set zero_positive = "$&zero_positive"
set vcmo_positive = "$&vcmo_positive"

* Negative side
dc VD 0.0003 -0.02 -0.000002
let vod = v(outp) - v(outn)
meas dc zero_negative when vod=0
meas dc vcmo_negative find v(vcmo) when vod=0
foreach level 100 200 300 400 500 600 700 800
  let target = -$level / 1000
  meas dc vid_n$level when vod=$&target
  let ota_gain_db_n$level = db(target / (vid_n$level - zero_negative))
  print ota_gain_db_n$level
end

* Input offset of the OTA alone, the mean of both sweeps, and VCMO of both, whose distance from
* mid-supply the model parameters check
let zero_positive = $zero_positive
let vcmo_positive = $vcmo_positive
let ota_offset_uv = 1e6 * (zero_positive + zero_negative) / 2
let vcmo_error_mv = 1e3 * (vcmo_positive - supply / 2)
let vcmo_error_negative = 1e3 * (vcmo_negative - supply / 2)
if abs(vcmo_error_negative) gt abs(vcmo_error_mv)
  let vcmo_error_mv = vcmo_error_negative
end
print ota_offset_uv vcmo_error_mv
.endc
.end
