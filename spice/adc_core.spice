* Donacyc analog core

* Bias, OTA, MDAC, sub-ADC and phase generator with the kit-cell switch drivers that turn the
* retimed mode bits and the phases into switch controls. The logic sits outside: it takes H
* and L and drives RUN and the mode bits.
.subckt adc_core AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCALP VCALN CLK PD
+ RUN SAMPLE CALSEL CALNEG WARM FORCE FVAL H L

* power-down
xpdb pdb PD DVDD DVSS sg13g2_inv_1
xpda pda pdb DVDD DVSS sg13g2_inv_1

* bias and OTA
xbias AVDD AVSS pda pdb vbp vbn vcmi vcmo bias
xota AVDD AVSS ota_inp ota_inn OUTP OUTN vbp vbn vcmo pda pdb cma cmab cmb cmbb ota

* phases, comparator latch and retimed mode bits
xphase DVDD DVSS CLK RUN SAMPLE WARM FORCE p1 p2 p1e p2e lat s_r w_r f_r act rst phase_gen

* Each control that a transmission gate needs in both polarities is made active low by a
* NAND or NOR and turned round by one inverter, which keeps the driver count low.

* input and calibration switches
xbootb bootb CALSEL s_r DVDD DVSS sg13g2_nand2b_1
xboot boot bootb DVDD DVSS sg13g2_inv_1
xscb scb s_r CALSEL DVDD DVSS sg13g2_nand2_1
xcals cals scb CALNEG DVDD DVSS sg13g2_nor2_1
xcalsb calsb cals DVDD DVSS sg13g2_inv_1
xcalx calx scb CALNEG DVDD DVSS sg13g2_nor2b_1
xcalxb calxb calx DVDD DVSS sg13g2_inv_1

* hold capacitor
* The sample ends when p2e falls. Ch's top plate also goes to VCMI in p1e of the sample cycle,
* gated by the logic's own SAMPLE and not the retimed one: the retimed bit is still high when
* p1e of the next cycle rises, and closed the top plate again until the bottom-plate switch had
* opened (note on the sampling race).
xcho cho s_r DVDD DVSS sg13g2_inv_1
xchtcm chtcm SAMPLE p1e p2e DVDD DVSS sg13g2_a21o_1
xtrkb trkb p1 act DVDD DVSS sg13g2_nand2_1
xchtin chtin trkb DVDD DVSS sg13g2_inv_1

* capacitor pair top plates and Cs bottom plates
xxtcm xtcm p1e rst DVDD DVSS sg13g2_or2_1
xp2a p2a p2 act DVDD DVSS sg13g2_and2_1
xcsob csob p1 rst DVDD DVSS sg13g2_nor2_1
xcso cso csob DVDD DVSS sg13g2_inv_1

* DAC; the decision is made before p2 rises, so each leg closes on the new decision
xspb spb p2a dp DVDD DVSS sg13g2_nand2_1
xsp sp spb DVDD DVSS sg13g2_inv_1
xsnb snb p2a dn DVDD DVSS sg13g2_nand2_1
xsn sn snb DVDD DVSS sg13g2_inv_1
xdz dz dp dn DVDD DVSS sg13g2_nor2_1
xszb szb p2a dz DVDD DVSS sg13g2_nand2_1
xsz sz szb DVDD DVSS sg13g2_inv_1

* CMFB, both switch sets closed in every reset cycle (warm-up and sample), so the CMFB starts each
* conversion from the same state. When they switched on p1 and p2 in the sample cycle as in a
* conversion, with the OTA open loop in reset, the output common mode ran away in a mismatch
* sample: it fell to 0.11 V and took VCMO with it, by a different amount after the warm-up than
* after a pass, and the first hold of each pass held a different input (note on the calibration
* input mismatch).
xcmab cmab p1 rst DVDD DVSS sg13g2_nor2_1
xcma cma cmab DVDD DVSS sg13g2_inv_1
xcmbb cmbb p2 rst DVDD DVSS sg13g2_nor2_1
xcmb cmb cmbb DVDD DVSS sg13g2_inv_1

* MDAC; each half's summing node goes to the OTA input that closes negative feedback
xmdac AVDD AVSS VINP VINN VCALP VCALN VREFP VREFN vcmi vcmo ota_inn ota_inp OUTP OUTN
+ boot bootb cals calsb calx calxb cho s_r chtcm chtin xtcm p2a cso csob sp spb sn snb sz szb
+ rst act mdac

* sub-ADC on the OTA outputs: its threshold network tracks in p1 and it decides as p1 ends
xsub AVDD AVSS DVDD DVSS OUTP OUTN VREFP VREFN chtin trkb lat f_r FVAL H L dp dn sub_adc
.ends adc_core
