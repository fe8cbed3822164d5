Donacyc OTA settling in flip-around feedback through the MDAC's own switches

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
.include parts.sp
.option reltol=1e-4 method=gear

* Timing in ns: warm-up and sample cycle until 300, hold (p1) from 302 to 460, flip-around (p2)
* from 463 to 620. p1e and p2e lead p1 and p2 by 3 ns, as in the phase generator.
.param tsample=300n tp1=302n tp1end=460n tp2=463n tedge=1n

* Supplies, references and calibration input through 50 ohm
VDVDD dvdd 0 {vdd}
VREFP srefp 0 {vdd/2+0.25}
RREFP srefp vrefp 50
VREFN srefn 0 {vdd/2-0.25}
RREFN srefn vrefn 50
VCALP scalp 0 {vdd/2+0.0625}
RCALP scalp vcalp 50
VCALN scaln 0 {vdd/2-0.0625}
RCALN scaln vcaln 50
VMID smid 0 {vdd/2}
RMID smid vmid 50

* Phase controls through 50 ohm with 1 ns edges
VPD spd 0 0
RPD spd pdin 50
VHI shi 0 {vdd}
RHI shi hiin 50
VRST srst 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
RRST srst rstin 50
VCHO scho 0 pwl(0 0 {tp1} 0 {tp1+tedge} {vdd})
RCHO scho choin 50
VCHTCM schtcm 0 pwl(0 {vdd} {tsample-3n} {vdd} {tsample-3n+tedge} 0 {tp2} 0 {tp2+tedge} {vdd})
RCHTCM schtcm chtcmin 50
VP1 sp1 0 pwl(0 0 {tp1} 0 {tp1+tedge} {vdd} {tp1end} {vdd} {tp1end+tedge} 0)
RP1 sp1 p1in 50
VP1E sp1e 0 pwl(0 {vdd} {tp1end-3n} {vdd} {tp1end-3n+tedge} 0)
RP1E sp1e p1ein 50
VCSO scso 0 pwl(0 {vdd} {tp1end} {vdd} {tp1end+tedge} 0)
RCSO scso csoin 50
VP2 sp2 0 pwl(0 0 {tp2} 0 {tp2+tedge} {vdd})
RP2 sp2 p2in 50
VCMB scmb 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0 {tp2} 0 {tp2+tedge} {vdd})
RCMB scmb cmbin 50

* One stage: bias, OTA, MDAC and the sub-ADC's two comparators, each control through a kit-cell
* driver. The stage samples its calibration input on Ch, holds it in p1 and multiplies it by 2
* in p2 with the DAC switch that SPIN or SZIN closes.
.subckt stage avdd dvdd calp caln vrefp vrefn pdin hiin rstin choin chtcmin p1in p1ein csoin
+ p2in cmbin spin szin outp outn xtin
XDPD pdin pd pdb dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv
XDRST rstin rst rstb dvdd 0 drv
XDCAL rstin cals calsb dvdd 0 drv
XDCHO choin cho chob dvdd 0 drv
XDCHTCM chtcmin chtcm chtcmb dvdd 0 drv
XDCHTIN p1in chtin trkb dvdd 0 drv
XDXTCM p1ein xtcm xtcmb dvdd 0 drv
XDCSO csoin cso csob dvdd 0 drv
XDCMA csoin cma cmab dvdd 0 drv
XDXTIN p2in xtin xtinb dvdd 0 drv
XDLAT p2in lat latb dvdd 0 drv
XDCMB cmbin cmb cmbb dvdd 0 drv
XDSP spin sp spb dvdd 0 drv
XDSZ szin sz szb dvdd 0 drv
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
XO avdd 0 sumn sump outp outn vbp vbn vcmo pd pdb cma cmab cmb cmbb ota
XM avdd 0 calp caln calp caln vrefp vrefn vcmi vcmo sump sumn outp outn
+ lo hi cals calsb lo hi cho chob chtcm chtin xtcm xtin cso csob sp spb lo hi sz szb rst rstb
+ mdac
XHIGH avdd 0 outp outn vrefp vrefn chtin trkb lat high comparator
XLOW avdd 0 outp outn vrefn vrefp chtin trkb lat low comparator
.ends

* D = +1 after a held zero, a 0.5 V differential step, and D = 0 after a held +Vcal (0.125 V),
* where the two Cs bottom plates are shorted near mid-rail
VAONE aone 0 {vdd}
XONE aone dvdd vmid vmid vrefp vrefn pdin hiin rstin choin chtcmin p1in p1ein csoin p2in cmbin
+ p2in pdin outp_one outn_one xtin_one stage
VAZERO azero 0 {vdd}
XZERO azero dvdd vcalp vcaln vrefp vrefn pdin hiin rstin choin chtcmin p1in p1ein csoin p2in
+ cmbin pdin p2in outp_zero outn_zero xtin_zero stage

.control
save v(outp_one) v(outn_one) v(xtin_one) v(outp_zero) v(outn_zero) v(xtin_zero)
tran 0.05n 620n 400n
let vod_one = v(outp_one) - v(outn_one)
let vod_zero = v(outp_zero) - v(outn_zero)
wrdata settling.txt vod_one v(xtin_one)
wrdata settling_zero.txt vod_zero v(xtin_zero)

* Check the hold has settled: drift of each output over 50 ns of p1, ending before p1e falls.
* The operating point comes from the transient fallback, so a stage still moving would show here.
let one_start = 10
let one_end = 10
let zero_start = 10
let zero_end = 10
meas tran one_start find vod_one at=405n
meas tran one_end find vod_one at=455n
meas tran zero_start find vod_zero at=405n
meas tran zero_end find vod_zero at=455n
if one_start lt 10 and one_end lt 10 and zero_start lt 10 and zero_end lt 10
  let drift_one = abs(one_end - one_start)
  let drift_zero = abs(zero_end - zero_start)
  let drift_uv = 1e6 * drift_one
  if drift_zero gt drift_one
    let drift_uv = 1e6 * drift_zero
  end
  print drift_uv
else
  echo "a drift read failed"
end
.endc
.end
