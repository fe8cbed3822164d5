Donacyc MDAC capacitors and feedback factors for the model

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/mdac_cap.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../spice/mdac.spice
.include parts.sp
.option reltol=1e-4 method=gear
.csparam frequency=100k
* A 10 Gohm shunt at every node lets the operating point converge at ss_cold, as in the stability
* bench; at 100 kHz it is open against every capacitor here.
.option rshunt=1e10

* OTA and MDAC with the switches held in one phase, on one bias generator for every copy, whose
* VCMI a 1 F capacitor holds still at the bench's frequency. The summing nodes and the CMFB
* control nodes get their DC through 1 GH inductors, as in the stability bench. The MDAC takes VCMI through an
* ammeter, which carries the current of the capacitors whose top plates sit on VCMI.
* The OTA's outputs are held at VCMO apart from the MDAC's, which the bench drives. Driven
* through the OTA, the outputs reached its inputs through the Miller capacitors and the input
* pair, a path that the closed loop does not have, and Cs/Cf came out 0.5% low at ss_cold.
* Controlled sources copy VCMO, so that the OTA's output current does not load the VCMO buffer.
.subckt stage avdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vcalp vcaln outp outn sump sumn
+ cals calsb cho chob chtcm chtin xtcm xtin cso csob sp spb rst rstb cma cmab cmb cmbb lo hi
XO avdd 0 sumn sump ota_outp ota_outn vbp vbn vcmo pd pdb cma cmab cmb cmbb ota
EOTP ota_outp 0 vcmo 0 1
EOTN ota_outn 0 vcmo 0 1
XM avdd 0 vcalp vcaln vcalp vcaln vrefp vrefn vcmi_mdac vcmo sump sumn outp outn
+ lo hi cals calsb lo hi cho chob chtcm chtin xtcm xtin cso csob sp spb lo hi lo hi rst rstb mdac
VAM vcmi_mdac vcmi 0
LSP sump vcmi 1e9
LSN sumn vcmi 1e9
E2 e2 0 vol='(v(ota_outp)+v(ota_outn))/2-v(vcmo)+v(vbn)'
L2 e2 xo.vctl2 1e9
E1 e1 0 vol='(v(xo.o1p)+v(xo.o1n))/2'
L1 e1 xo.vctl1 1e9
.ends

* Supplies, references and static controls through 50 ohm and kit-cell drivers
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VREFP srefp 0 {vdd/2+0.25}
RREFP srefp vrefp 50
VREFN srefn 0 {vdd/2-0.25}
RREFN srefn vrefn 50
VCALP scalp 0 {vdd/2+0.0625}
RCALP scalp vcalp 50
VCALN scaln 0 {vdd/2-0.0625}
RCALN scaln vcaln 50
VPD spd 0 0
RPD spd pdin 50
VHI shi 0 {vdd}
RHI shi hiin 50
XDPD pdin pd pdb dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias
CVCMI vcmi 0 1

* Ch: sample cycle with VCAL straight, the OTA in reset, one side of VCAL moved at a time
VCHP schp 0 dc {vdd/2+0.0625} ac 1
RCHP schp calp_ch 50
VCHN schn 0 dc {vdd/2-0.0625} ac 1
RCHN schn caln_ch 50
XCHP avdd pd pdb vbp vbn vcmi vcmo vrefp vrefn calp_ch vcaln outp_chp outn_chp sump_chp sumn_chp
+ hi lo lo hi hi lo hi lo hi lo lo hi hi lo hi lo hi lo lo hi stage
XCHN avdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vcalp caln_ch outp_chn outn_chn sump_chn sumn_chn
+ hi lo lo hi hi lo hi lo hi lo lo hi hi lo hi lo hi lo lo hi stage

* Flip-around with D = +1, outputs driven around a copy of VCMO: the summing node gives
* f = Cf / (Cs + Cf + Cp)
XFLIP avdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vcalp vcaln outp_flip outn_flip sump_flip sumn_flip
+ lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi stage
EMFL mid_flip 0 vcmo 0 1
VOPF outp_flip mid_flip dc 0 ac 0.5
VONF outn_flip mid_flip dc 0 ac 0.5 180

* Flip-around with D = +1, references driven and outputs still: Cs / (Cs + Cf + Cp)
VRPR srefp_ref 0 dc {vdd/2+0.25} ac 0.5
RRPR srefp_ref vrefp_ref 50
VRNR srefn_ref 0 dc {vdd/2-0.25} ac 0.5 180
RRNR srefn_ref vrefn_ref 50
XREF avdd pd pdb vbp vbn vcmi vcmo vrefp_ref vrefn_ref vcalp vcaln outp_ref outn_ref sump_ref sumn_ref
+ lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi stage
EOPR outp_ref 0 vcmo 0 1
EONR outn_ref 0 vcmo 0 1

* Hold, outputs driven: Ch / (Ch + Cp)
XHOLD avdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vcalp vcaln outp_hold outn_hold sump_hold sumn_hold
+ lo hi hi lo lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi stage
EMHO mid_hold 0 vcmo 0 1
VOPH outp_hold mid_hold dc 0 ac 0.5
VONH outn_hold mid_hold dc 0 ac 0.5 180

* Cs and Cf of the capacitor pair, each between an AC drive on its bottom plate and an ammeter on
* its top plate; the other bottom plates and the other half stay still
.subckt pair_probe sp fp sn fn ptop ntop
XCAP ptop sp fp ntop sn fn mdac_cap
.ends
VTOP stop 0 0.3
VMID smid 0 {vdd/2}
VCSP scsp 0 dc {vdd/2} ac 1
VCFP scfp 0 dc {vdd/2} ac 1
VCSN scsn 0 dc {vdd/2} ac 1
VCFN scfn 0 dc {vdd/2} ac 1
XPCSP scsp smid smid smid top_csp top_idle1 pair_probe
XPCFP smid scfp smid smid top_cfp top_idle2 pair_probe
XPCSN smid smid scsn smid top_idle3 top_csn pair_probe
XPCFN smid smid smid scfn top_idle4 top_cfn pair_probe
VACSP top_csp stop 0
VACFP top_cfp stop 0
VACSN top_csn stop 0
VACFN top_cfn stop 0
VAI1 top_idle1 stop 0
VAI2 top_idle2 stop 0
VAI3 top_idle3 stop 0
VAI4 top_idle4 stop 0

.control
ac lin 1 $&frequency $&frequency
let omega = 2 * pi * frequency

* Capacitances in fF
let ch_p_ff = real(1e15 * mag(i(v.xchp.vam) / v(calp_ch)) / omega)
let ch_n_ff = real(1e15 * mag(i(v.xchn.vam) / v(caln_ch)) / omega)
let cs_p_ff = real(1e15 * mag(i(vacsp)) / omega)
let cf_p_ff = real(1e15 * mag(i(vacfp)) / omega)
let cs_n_ff = real(1e15 * mag(i(vacsn)) / omega)
let cf_n_ff = real(1e15 * mag(i(vacfn)) / omega)

* Feedback factors and the ratio of Cs to Cf in the circuit, from the differential summing node
let flip = real((v(sump_flip) - v(sumn_flip)) / (v(outp_flip) - v(outn_flip)))
let reference = real((v(sump_ref) - v(sumn_ref)) / (v(vrefp_ref) - v(vrefn_ref)))
let hold = real((v(sump_hold) - v(sumn_hold)) / (v(outp_hold) - v(outn_hold)))
let flip_feedback = flip
let hold_feedback = hold
let cap_ratio = reference / flip
let ch_ff = (ch_p_ff + ch_n_ff) / 2
let cs_ff = (cs_p_ff + cs_n_ff) / 2
let cf_ff = (cf_p_ff + cf_n_ff) / 2
print ch_ff cs_ff cf_ff cap_ratio flip_feedback hold_feedback
.endc
.end
