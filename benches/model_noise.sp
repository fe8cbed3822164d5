Donacyc OTA noise in hold and flip-around for the model

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/mdac_cap.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bootstrap_switch.spice
.include ../spice/mdac.spice
.include ../spice/sub_adc.spice
.include parts.sp
.option reltol=1e-4 method=gear
* A 10 Gohm shunt at every node lets the operating point converge at ss_cold, as in the stability
* bench. ngspice's shunts make no noise.
.option rshunt=1e10

* OTA, MDAC and sub-ADC with the switches held in one phase, on one bias generator for both
* copies. The summing nodes and the CMFB control nodes get their DC through 1 GH
* inductors, as in the stability bench; above a kilohertz only their capacitors act.
.subckt stage avdd dvdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vmid outp outn
+ cho chob chtcm chtin xtcm xtin cso csob sp spb cma cmab cmb cmbb trk trkb lo hi
XO avdd 0 sumn sump outp outn vbp vbn vcmo pd pdb cma cmab cmb cmbb ota
XM avdd 0 vmid vmid vmid vmid vrefp vrefn vcmi vcmo sump sumn outp outn
+ lo hi lo hi lo hi cho chob chtcm chtin xtcm xtin cso csob sp spb lo hi lo hi lo hi mdac
XS avdd 0 dvdd 0 outp outn vrefp vrefn trk trkb lo lo lo high low dp dn sub_adc
LSP sump vcmi 1e9
LSN sumn vcmi 1e9
E2 e2 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(vbn)'
L2 e2 xo.vctl2 1e9
E1 e1 0 vol='(v(xo.o1p)+v(xo.o1n))/2'
L1 e1 xo.vctl1 1e9
.ends

* Supplies, references and static controls through 50 ohm and kit-cell drivers
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VREFP srefp 0 dc {vdd/2+0.25} ac 1
RREFP srefp vrefp 50
VREFN srefn 0 {vdd/2-0.25}
RREFN srefn vrefn 50
VMID smid 0 {vdd/2}
RMID smid vmid 50
VPD spd 0 0
RPD spd pdin 50
VHI shi 0 {vdd}
RHI shi hiin 50
XDPD pdin pd pdb dvdd 0 drv
XDHI hiin hi lo dvdd 0 drv
XB avdd 0 pd pdb vbp vbn vcmi vcmo bias

* Hold: Ch flipped around the OTA, Cs and Cf sampling the output, comparators tracking
XH avdd dvdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vmid outp_hold outn_hold
+ hi lo lo hi hi lo hi lo lo hi hi lo lo hi hi lo lo hi stage
* Flip-around with D = +1: Cf around the OTA, Cs on the references, Ch sampling the output
XF avdd dvdd pd pdb vbp vbn vcmi vcmo vrefp vrefn vmid outp_flip outn_flip
+ hi lo hi lo lo hi lo hi hi lo lo hi hi lo lo hi lo hi stage

* What each phase leaves on the capacitors that open at its end, differential: the charge of
* the Cs and Cf top plates over Cs + Cf (Cs and Cf are taken equal), and the voltage across Ch.
* Noiseless sources read them without loading the circuit.
EHOLD sampled_hold 0 vol='v(xh.xm.xtp)-v(xh.xm.xtn)-(v(xh.xm.csp)-v(xh.xm.csn)+v(outp_hold)-v(outn_hold))/2'
EFLIP sampled_flip 0 vol='v(xf.xm.chtp)-v(xf.xm.chtn)-v(xf.xm.chbp)+v(xf.xm.chbn)'

.control
* Integrated noise on the sampling capacitors of each phase, from 1 kHz to 10 GHz, and again from
* 1 MHz. Below 1 kHz the shunts above start to load the summing nodes, which have no other DC
* path. Each source's share goes to a listing that the model parameters split into the OTA's and
* the switches' parts. They take current noise into nodes (gate and junction shot noise) from
* the second listing: the circuit integrates such a current only over one phase, on a capacitor
* that is reset every cycle, where .noise integrates it on a node with no DC path and grows as
* 1/f^2 below about 1 / (2 pi 160 ns), 1 MHz.
noise v(sampled_hold) vrefp dec 20 1k 10g 1
let noise_hold_uv = 1e6 * onoise_total
print noise_hold_uv
print all > noise_hold.txt
noise v(sampled_hold) vrefp dec 20 1meg 10g 1
let noise_hold_1mhz_uv = 1e6 * onoise_total
print noise_hold_1mhz_uv
print all > noise_hold_1mhz.txt
noise v(sampled_flip) vrefp dec 20 1k 10g 1
let noise_flip_uv = 1e6 * onoise_total
print noise_flip_uv
print all > noise_flip.txt
noise v(sampled_flip) vrefp dec 20 1meg 10g 1
let noise_flip_1mhz_uv = 1e6 * onoise_total
print noise_flip_1mhz_uv
print all > noise_flip_1mhz.txt
.endc
.end
