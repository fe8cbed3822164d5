Donacyc calibration input switch settling onto Ch

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../build/netlist/mdac_cap.spice
.include ../spice/mdac.spice
.include parts.sp
.option reltol=1e-4 method=gear

* Timing in ns: Ch bottom plate on the output until 100, then the calibration switch closes for
* one 333 ns sample cycle. The top plate opens 12 ns before the cycle ends, as p2e leads the
* retimed SAMPLE, and the error is read as its control starts to move.
.param tcal=100n tcycle=333.333n tearly=12n
.param topen={tcal+tcycle-tearly}
.csparam t_read={tcal+tcycle-tearly}

* Supplies, references, calibration and analog inputs through 50 ohm
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VREFP srefp 0 {vdd/2+0.25}
RREFP srefp vrefp 50
VREFN srefn 0 {vdd/2-0.25}
RREFN srefn vrefn 50
VCALP scalp 0 {vdd/2+0.0625}
VCALN scaln 0 {vdd/2-0.0625}
VINP sinp 0 {vdd/2+0.25}
RINP sinp vinp 50
VINN sinn 0 {vdd/2-0.25}
RINN sinn vinn 50

* Residue held on the outputs before the sample cycle: each end of the range, +-0.25 V a side
VHIGH shigh 0 {vdd/2+0.25}
VLOW slow 0 {vdd/2-0.25}

* Controls through 50 ohm with 1 ns edges
VPD spd 0 0
RPD spd pdin 50
VHI shi 0 {vdd}
RHI shi hiin 50
VCHO scho 0 pulse({vdd} 0 {tcal-2n} 1n 1n 1 2)
RCHO scho choin 50
VCAL scal 0 pulse(0 {vdd} {tcal} 1n 1n {tcycle-1n} 2)
RCAL scal calin 50
VTOP stop 0 pulse({vdd} 0 {topen} 1n 1n 1 2)
RTOP stop topin 50

XDPD pdin pd pdb dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv
XDCHO choin cho chob dvdd 0 drv
XDCAL calin cal calb dvdd 0 drv
XDTOP topin top topb dvdd 0 drv

* Bias for VCMI and VCMO
XBIAS avdd 0 pd pdb vbp vbn vcmi vcmo bias

* Four MDACs: straight and crossed calibration input, each from both ends of the residue range.
* The OTA reset stays open, since the outputs are held by the bench, and the OTA inputs carry
* only the open switches.
.subckt calcase avdd vinp vinn scalp scaln vrefp vrefn vcmi vcmo startp startn
+ hi lo cho chob top cals calsb calx calxb
RCALP scalp vcalp 50
RCALN scaln vcaln 50
ROUTP startp outp 50
ROUTN startn outn 50
XM avdd 0 vinp vinn vcalp vcaln vrefp vrefn vcmi vcmo sump sumn outp outn
+ lo hi cals calsb calx calxb cho chob top lo hi lo hi lo lo hi lo hi lo hi lo hi mdac
.ends

XSH avdd vinp vinn scalp scaln vrefp vrefn vcmi vcmo shigh slow hi lo cho chob top cal calb lo hi
+ calcase
XSL avdd vinp vinn scalp scaln vrefp vrefn vcmi vcmo slow shigh hi lo cho chob top cal calb lo hi
+ calcase
XXH avdd vinp vinn scalp scaln vrefp vrefn vcmi vcmo shigh slow hi lo cho chob top lo hi cal calb
+ calcase
XXL avdd vinp vinn scalp scaln vrefp vrefn vcmi vcmo slow shigh hi lo cho chob top lo hi cal calb
+ calcase

.control
save v(xsh.xm.chbp) v(xsh.vcalp) v(xsh.xm.chbn) v(xsh.vcaln) v(xsl.xm.chbp) v(xsl.vcalp) v(xsl.xm.chbn) v(xsl.vcaln) v(xxh.xm.chbp) v(xxh.vcaln) v(xxh.xm.chbn) v(xxh.vcalp) v(xxl.xm.chbp) v(xxl.vcaln) v(xxl.xm.chbn) v(xxl.vcalp)
tran 0.1n 440n

* Bottom plate against the calibration input that its switch carries, as the top plate opens
let error_1 = 10
let difference_1 = v(xsh.xm.chbp) - v(xsh.vcalp)
meas tran error_1 find difference_1 at=$&t_read
let error_2 = 10
let difference_2 = v(xsh.xm.chbn) - v(xsh.vcaln)
meas tran error_2 find difference_2 at=$&t_read
let error_3 = 10
let difference_3 = v(xsl.xm.chbp) - v(xsl.vcalp)
meas tran error_3 find difference_3 at=$&t_read
let error_4 = 10
let difference_4 = v(xsl.xm.chbn) - v(xsl.vcaln)
meas tran error_4 find difference_4 at=$&t_read
let error_5 = 10
let difference_5 = v(xxh.xm.chbp) - v(xxh.vcaln)
meas tran error_5 find difference_5 at=$&t_read
let error_6 = 10
let difference_6 = v(xxh.xm.chbn) - v(xxh.vcalp)
meas tran error_6 find difference_6 at=$&t_read
let error_7 = 10
let difference_7 = v(xxl.xm.chbp) - v(xxl.vcaln)
meas tran error_7 find difference_7 at=$&t_read
let error_8 = 10
let difference_8 = v(xxl.xm.chbn) - v(xxl.vcalp)
meas tran error_8 find difference_8 at=$&t_read

* Worst of the eight, printed only when every measure ran
let errors = abs(vector(8))
let errors[0] = abs(error_1)
let errors[1] = abs(error_2)
let errors[2] = abs(error_3)
let errors[3] = abs(error_4)
let errors[4] = abs(error_5)
let errors[5] = abs(error_6)
let errors[6] = abs(error_7)
let errors[7] = abs(error_8)
if vecmax(errors) lt 10
  let error_uv = vecmax(errors) * 1e6
  echo "straight from high $&error_1 $&error_2, from low $&error_3 $&error_4 V"
  echo "crossed from high $&error_5 $&error_6, from low $&error_7 $&error_8 V"
  print error_uv
else
  echo "a measure failed"
end
.endc
.end
