Donacyc OTA open-loop DC gain against output swing

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice
.option reltol=1e-4 method=gear

* The OTA is open loop in the CMFB state of flip-around and loaded by 1.2 pF per output. The CMFB
* charges are given for DC by 1 GH inductors from ideal sources, as in the stability bench, and a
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

.control
* Gain at 0, +-0.25 and +-0.5 V per output side, the differential output at 0, +-0.5 and +-1 V.
* Each sweep runs outward from zero, since one that starts with the outputs in a rail can leave
* the common-mode loop of the bench in a false state.
dc VD 0 0.05 0.00002
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod))
meas dc vd_up250 when vod=0.5
meas dc vd_up500 when vod=1
meas dc gain_mid_db find gain_db at=0
meas dc gain_up250_db find gain_db at=vd_up250
meas dc gain_up500_db find gain_db at=vd_up500
set up250 = "$&gain_up250_db"

* Negative side
dc VD 0 -0.05 -0.00002
let vod = v(outp) - v(outn)
let gain_db = db(deriv(vod))
meas dc vd_down250 when vod=-0.5
meas dc vd_down500 when vod=-1
meas dc gain_down250_db find gain_db at=vd_down250
meas dc gain_down500_db find gain_db at=vd_down500
let up250 = $up250
let swing_db = gain_down250_db + (up250 - gain_down250_db) * (up250 lt gain_down250_db)
echo "gain_swing_db = $&swing_db"
.endc
.end
