Loops of known return ratio for the combination of Tian's injections

* Each half drives its load through ro from a source of -a/2 times the differential load voltage,
* so T = a zl / (ro + zl), zl being rl in parallel with cl. With ro = rl = 1 kohm and a = 10, T is
* 5 at low frequency; cl = 318.31 pF puts its pole at 1 MHz, where T is 5 / (1 + j).
.include ../../benches/loop_probe.sp

.subckt known vss ro=1k rl=1k cl=0 a=10 vt=0 ip=0 in=0
EP ep vss b_p b_n {-a/2}
EN en vss b_p b_n {a/2}
ROP ep a_p {ro}
RON en a_n {ro}
XT a_p a_n b_p b_n vss loop_probe vt={vt} ip={ip} in={in}
RLP b_p vss {rl}
RLN b_n vss {rl}
CLP b_p vss {cl}
CLN b_n vss {cl}
.ends

* flat: no capacitor; pole: the 1 MHz pole; ratio: ro = 3 kohm, T = 10 / 4 = 2.5
XFV 0 known vt=0.5
XFI 0 known ip=0.5 in=-0.5
XPV 0 known cl=318.31p vt=0.5
XPI 0 known cl=318.31p ip=0.5 in=-0.5
XRV 0 known ro=3k vt=0.5
XRI 0 known ro=3k ip=0.5 in=-0.5

.control
ac dec 100 10k 100meg
let t_f = loop_return(-(v(xfv.a_p) - v(xfv.a_n)) / (v(xfv.b_p) - v(xfv.b_n)), i(v.xfi.xt.vtp) - i(v.xfi.xt.vtn))
let t_p = loop_return(-(v(xpv.a_p) - v(xpv.a_n)) / (v(xpv.b_p) - v(xpv.b_n)), i(v.xpi.xt.vtp) - i(v.xpi.xt.vtn))
let t_r = loop_return(-(v(xrv.a_p) - v(xrv.a_n)) / (v(xrv.b_p) - v(xrv.b_n)), i(v.xri.xt.vtp) - i(v.xri.xt.vtn))
let ret_f = real(t_f)
let imt_f = imag(t_f)
let ret_p = real(t_p)
let imt_p = imag(t_p)
let ret_r = real(t_r)
let imt_r = imag(t_r)
meas ac re_f find ret_f at=1meg
meas ac im_f find imt_f at=1meg
meas ac re_p find ret_p at=1meg
meas ac im_p find imt_p at=1meg
meas ac re_r find ret_r at=1meg
meas ac im_r find imt_r at=1meg
* The pole loop crosses at sqrt(24) MHz with a lag of atan(sqrt(24)), a margin of 101.54 degrees;
* its phase is unwrapped from a start one turn up, as a ratio near its pole can leave it
let mag_p = mag(t_p)
let ph_p = 180 / pi * cph(t_p) + 360
meas ac fc_p when mag_p=1 fall=1
meas ac pc_p find ph_p at=fc_p
let pm_p = loop_margin(pc_p)
let fc_mhz = fc_p / 1e6
echo "crossing_mhz = $&fc_mhz"
echo "margin_deg = $&pm_p"
* Margins of known phases at a crossing: a lag of 131.9, the same a turn up, a lag of 200
let lag = loop_margin(-131.9)
let turn = loop_margin(228.1)
let unstable = loop_margin(-200)
echo "lag_deg = $&lag"
echo "turn_deg = $&turn"
echo "unstable_deg = $&unstable"
.endc
.end
