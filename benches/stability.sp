Donacyc OTA loop stability in hold and flip-around

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/mdac_cap.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../build/netlist/comparator.spice
.include ../spice/mdac.spice
.include ../spice/sub_adc.spice
.include parts.sp
.include loop_probe.sp
.option reltol=1e-4 method=gear
* A 10 Gohm shunt at every node lets the operating point of the copies converge at every corner;
* it draws tens of picoamperes and is open at the loop frequencies. With the default limit of
* 100 Newton iterations, the direct solve, gmin stepping and source stepping failed at tt and the
* transient operating point had not ended after 20 minutes; with 1000, gmin stepping finished
* within 2 minutes.
.option rshunt=1e10 itl1=1000

* The switched-capacitor CMFB is analysed in the state that holds within a phase: CMB high in
* flip-around (refresh capacitors in parallel with the main ones), CMA high in hold (main
* capacitors alone). The charges that the refresh keeps are given for DC by 1 GH inductors from
* ideal sources: VCTL2 sits at the output common mode less VCMO plus VBN, VCTL1 at the common
* mode of the first-stage outputs, and the OTA inputs at VCMI as the reset left them. The
* inductors are open above a few hertz, so the loops are measured with their capacitors alone.

* OTA and bias with loop probes at the outputs: Tian's probe (benches/loop_probe.sp) between the
* OTA outputs OA and the loads on OB, shunt sources into the first-stage cascode nodes, and a
* floating source across the drains of the VCMO buffer's input pair.
.subckt probed inp inm ob_p ob_n vcmi vcmo ma mab mb mbb pd pdb avdd vdd vss
+ vt=0 ip=0 in=0 jp=0 jn=0 bp=0
XB avdd vss pd pdb vbp vbn vcmi vcmo bias
XO avdd vss inp inm oa_p oa_n vbp vbn vcmo pd pdb ma mab mb mbb ota
XT oa_p oa_n ob_p ob_n vss loop_probe vt={vt} ip={ip} in={in}
IJP vss xo.ncp dc 0 ac {jp}
IJN vss xo.ncn dc 0 ac {jn}
IBUF xb.ob xb.oa dc 0 ac {bp}
LIP inp vcmi 1e9
LIM inm vcmi 1e9
E2 e2 vss vol='(v(ob_p)+v(ob_n))/2-v(vcmo)+v(vbn)'
L2 e2 xo.vctl2 1e9
E1 e1 vss vol='(v(xo.o1p)+v(xo.o1n))/2'
L1 e1 xo.vctl1 1e9
.ends

* Each copy of a loop makes its own mid-supply, references and static controls through 50 ohm
* and kit-cell drivers from the ideal sources, so that the injection into one copy cannot reach
* another through a shared source resistance or driver.
.subckt local avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo
RMID smid vmid 50
RREFP srefp vrefp 50
RREFN srefn vrefn 50
RPD spd pdin 50
RHI shi hiin 50
XDPD pdin pd pdb dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv
.ends

* The loads are the core's own MDAC and sub-ADC with their switches held in the state of the
* phase, as the core's kit-cell drivers set them in a decision cycle. Each half's summing node
* goes to the OTA input that closes negative feedback around it, as in the core. VIN and VCAL
* sit at mid-supply; their switches are open.

* Flip-around (p2) with D = 0: Cf bottom plates on the outputs and the Cs and Cf top plates on
* the summing nodes (XTIN), the Cs bottom plates shorted together (SZ), Ch between the outputs
* and VCMI (CHO, CHTCM). The comparators have latched (LAT high) and their track switches are
* open. CMB is high.
.subckt flip_loop avdd dvdd smid srefp srefn spd shi vt=0 ip=0 in=0 jp=0 jn=0 bp=0
XL avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo local
XP inp inm ob_p ob_n vcmi vcmo lo hi hi lo pd pdb avdd dvdd 0 probed vt={vt} ip={ip} in={in}
+ jp={jp} jn={jn} bp={bp}
XM avdd 0 vmid vmid vmid vmid vrefp vrefn vcmi vcmo inm inp ob_p ob_n
+ lo hi lo hi lo hi hi lo hi lo lo hi lo hi lo hi lo hi hi lo lo hi mdac
XS avdd 0 dvdd 0 ob_p ob_n vrefp vrefn lo hi hi lo lo h l dp dn sub_adc
.ends

* Hold (p1): Ch alone in feedback, its bottom plate on the output (CHO) and its top plate on the
* summing node (CHTIN); the Cs bottom plates sample the outputs (CSO) and the Cs and Cf top plates
* sit on VCMI (XTCM). Both comparators track the outputs (TRK high, LAT low). CMA is high.
.subckt hold_loop avdd dvdd smid srefp srefn spd shi vt=0 ip=0 in=0 jp=0 jn=0 bp=0
XL avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo local
XP inp inm ob_p ob_n vcmi vcmo hi lo lo hi pd pdb avdd dvdd 0 probed vt={vt} ip={ip} in={in}
+ jp={jp} jn={jn} bp={bp}
XM avdd 0 vmid vmid vmid vmid vrefp vrefn vcmi vcmo inm inp ob_p ob_n
+ lo hi lo hi lo hi hi lo lo hi hi lo hi lo lo hi lo hi lo hi lo hi mdac
XS avdd 0 dvdd 0 ob_p ob_n vrefp vrefn hi lo lo lo lo h l dp dn sub_adc
.ends

* Transconductance of the CMFB devices: outputs and cascode nodes shorted for AC through 1 F,
* a current into one control node, the currents in the shorts measured
.subckt gm_probe avdd dvdd smid srefp srefn spd shi k2=0 k1=0
XL avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo local
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
XO avdd 0 vcmi vcmi outp outn vbp vbn vcmo pd pdb lo hi hi lo ota
VSP outp sp 0
VSN outn sn 0
CSP sp 0 1
CSN sn 0 1
VCP xo.ncp cp 0
VCN xo.ncn cn 0
CCP cp 0 1
CCN cn 0 1
IK2 0 xo.vctl2 dc 0 ac {k2}
IK1 0 xo.vctl1 dc 0 ac {k1}
E2 e2 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(vbn)'
L2 e2 xo.vctl2 1e9
E1 e1 0 vol='(v(xo.o1p)+v(xo.o1n))/2'
L1 e1 xo.vctl1 1e9
.ends

* Warm-up: OTA outputs on VCMO through the MDAC's reset switches, both CMFB switch sets closed,
* Ch, Cs and Cf bottom plates on the outputs, the comparators reset (TRK and LAT low). This is the
* heaviest load on VCMO.
.subckt warm_loop avdd dvdd smid srefp srefn spd shi bp=0
XL avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo local
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
XO avdd 0 sumn sump outp outn vbp vbn vcmo pd pdb hi lo hi lo ota
XM avdd 0 vmid vmid vmid vmid vrefp vrefn vcmi vcmo sump sumn outp outn
+ lo hi lo hi lo hi hi lo hi lo hi lo hi lo lo hi lo hi lo hi hi lo mdac
XS avdd 0 dvdd 0 outp outn vrefp vrefn lo hi lo lo lo h l dp dn sub_adc
IBUF xb.ob xb.oa dc 0 ac {bp}
.ends

* Transconductance of the VCMO buffer's input pair: its drains and tail shorted for AC through
* 1 F, a current into VCMO, the drain currents measured
.subckt buffer_gm avdd dvdd smid srefp srefn spd shi
XL avdd dvdd smid srefp srefn spd shi vmid vrefp vrefn pd pdb hi lo local
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
VSA xb.oa sa 0
CSA sa 0 1
VSB xb.ob sb 0
CSB sb 0 1
VST xb.ot st 0
CST st 0 1
IK 0 vcmo dc 0 ac 1
.ends

* Supplies, mid-supply, references and static controls; each copy adds its own 50 ohm
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VMID smid 0 {vdd/2}
VREFP srefp 0 {vdd/2+0.25}
VREFN srefn 0 {vdd/2-0.25}
VPD spd 0 0
VHI shi 0 {vdd}

* Differential loop, Tian's method: voltage and current injection in separate copies
XFV avdd dvdd smid srefp srefn spd shi flip_loop vt=0.5
XFI avdd dvdd smid srefp srefn spd shi flip_loop ip=0.5 in=-0.5
XHV avdd dvdd smid srefp srefn spd shi hold_loop vt=0.5
XHI avdd dvdd smid srefp srefn spd shi hold_loop ip=0.5 in=-0.5
* Common-mode loops: current into both outputs, or into both cascode nodes
XF2 avdd dvdd smid srefp srefn spd shi flip_loop ip=0.5 in=0.5
XF1 avdd dvdd smid srefp srefn spd shi flip_loop jp=0.5 jn=0.5
XH2 avdd dvdd smid srefp srefn spd shi hold_loop ip=0.5 in=0.5
XH1 avdd dvdd smid srefp srefn spd shi hold_loop jp=0.5 jn=0.5
XG2 avdd dvdd smid srefp srefn spd shi gm_probe k2=1
XG1 avdd dvdd smid srefp srefn spd shi gm_probe k1=1
* VCMO buffer loop in flip-around, hold and warm-up
XBF avdd dvdd smid srefp srefn spd shi flip_loop bp=1
XBH avdd dvdd smid srefp srefn spd shi hold_loop bp=1
XBW avdd dvdd smid srefp srefn spd shi warm_loop bp=1
XGB avdd dvdd smid srefp srefn spd shi buffer_gm

.control
ac dec 20 1k 10g
echo "sweep done"

* Transconductances of the CMFB devices at 1 kHz, where their control nodes see capacitors alone
let g2 = real(-(i(v.xg2.vsp) + i(v.xg2.vsn)) / v(xg2.xo.vctl2))
let g1 = real(-(i(v.xg1.vcp) + i(v.xg1.vcn)) / v(xg1.xo.vctl1))
let g2k = g2[0]
let g1k = g1[0]
echo "gm_cmfb_s = $&g2k"
echo "gm_load_s = $&g1k"

* Differential loops: Tian's voltage and current injections combined (benches/loop_probe.sp)
let tvf = -(v(xfv.xp.oa_p) - v(xfv.xp.oa_n)) / (v(xfv.ob_p) - v(xfv.ob_n))
let ibf = i(v.xfi.xp.xt.vtp) - i(v.xfi.xp.xt.vtn)
let tf = loop_return(tvf, ibf)
let tvh = -(v(xhv.xp.oa_p) - v(xhv.xp.oa_n)) / (v(xhv.ob_p) - v(xhv.ob_n))
let ibh = i(v.xhi.xp.xt.vtp) - i(v.xhi.xp.xt.vtn)
let th = loop_return(tvh, ibh)

* Common-mode loops. Each CMFB acts through one device pair (M2B from VCTL2, M3 from VCTL1) whose
* drains are the nodes where the current is injected, so a current i into those nodes and the
* control voltage u that it causes give r = g u / i = T / (1 + T), with g the pair's
* transconductance from the shorted copy. T is Bode's return ratio of that pair, found without
* opening any loop.
let rf2 = g2k * v(xf2.xp.xo.vctl2)
let tf2 = rf2 / (1 - rf2)
let rh2 = g2k * v(xh2.xp.xo.vctl2)
let th2 = rh2 / (1 - rh2)
let rf1 = g1k * v(xf1.xp.xo.vctl1)
let tf1 = rf1 / (1 - rf1)
let rh1 = g1k * v(xh1.xp.xo.vctl1)
let th1 = rh1 / (1 - rh1)

* Crossings and phase margins (loop_margin in benches/loop_probe.sp); a loop that never crosses
* leaves its measure failed
foreach loop tf th tf2 th2 tf1 th1
  let mag_$loop = mag($loop)
  let ph_$loop = 180 / pi * cph($loop)
  meas ac fc_$loop when mag_$loop=1 fall=1
  meas ac pc_$loop find ph_$loop at=fc_$loop
  let pm_$loop = loop_margin(pc_$loop)
  meas ac a0_$loop find mag_$loop at=1k
end
let pm_deg = pm_tf + (pm_th - pm_tf) * (pm_th lt pm_tf)
let cm_two = pm_tf2 + (pm_th2 - pm_tf2) * (pm_th2 lt pm_tf2)
let cm_one = pm_tf1 + (pm_th1 - pm_tf1) * (pm_th1 lt pm_tf1)
let cm_pm_deg = cm_two + (cm_one - cm_two) * (cm_one lt cm_two)

* VCMO buffer. Its input pair acts as one differential source G (VCMO - VREFO) between the drains
* OA and OB, with G half the transconductance of each device; the floating current into OA and out
* of OB gives r = T / (1 + T) as for the CMFB pairs.
let gb = real((i(v.xgb.vsb) - i(v.xgb.vsa)) / (2 * (v(xgb.vcmo) - v(xgb.xb.vrefo))))
let gbk = gb[0]
echo "gm_buffer_s = $&gbk"
let rbf = gbk * (v(xbf.vcmo) - v(xbf.xp.xb.vrefo))
let tbf = rbf / (1 - rbf)
let rbh = gbk * (v(xbh.vcmo) - v(xbh.xp.xb.vrefo))
let tbh = rbh / (1 - rbh)
let rbw = gbk * (v(xbw.vcmo) - v(xbw.xb.vrefo))
let tbw = rbw / (1 - rbw)
foreach loop tbf tbh tbw
  let mag_$loop = mag($loop)
  let ph_$loop = 180 / pi * cph($loop)
  meas ac fc_$loop when mag_$loop=1 fall=1
  meas ac pc_$loop find ph_$loop at=fc_$loop
  let pm_$loop = loop_margin(pc_$loop)
end
let buffer_low = pm_tbf + (pm_tbh - pm_tbf) * (pm_tbh lt pm_tbf)
let buffer_pm_deg = buffer_low + (pm_tbw - buffer_low) * (pm_tbw lt buffer_low)
let buffer_mhz = fc_tbw / 1e6
let fc_mhz = fc_tf / 1e6
let hold_mhz = fc_th / 1e6

echo "buffer_flip_pm_deg = $&pm_tbf"
echo "buffer_hold_pm_deg = $&pm_tbh"
echo "buffer_warm_pm_deg = $&pm_tbw"
echo "buffer_warm_crossing_mhz = $&buffer_mhz"
echo "flip_pm_deg = $&pm_tf"
echo "hold_pm_deg = $&pm_th"
echo "flip_crossing_mhz = $&fc_mhz"
echo "hold_crossing_mhz = $&hold_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "buffer_pm_deg = $&buffer_pm_deg"
.endc
.end
