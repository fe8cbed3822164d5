* MDAC

* Hold capacitor Ch, the capacitor pair and every switch of the sample, hold (p1) and
* flip-around (p2) phases. SUMP and SUMN are the summing nodes of the P and N halves; the core
* ties each to the OTA input that closes negative feedback around that half's output.
* Cf's bottom plates stay on the outputs, and Ch's stay there outside the sample cycle, so in
* normal cycles only top plates move.
.subckt mdac AVDD AVSS VINP VINN VCALP VCALN VREFP VREFN VCMI VCMO SUMP SUMN OUTP OUTN
+ BOOT BOOTB CALS CALSB CALX CALXB CHO CHOB CHTCM CHTIN XTCM XTIN CSO CSOB SP SPB SN SNB SZ SZB
+ RST RSTB

* input sampling, bootstrapped
xbootp AVDD AVSS VINP chbp BOOT BOOTB bootstrap_switch
xbootn AVDD AVSS VINN chbn BOOT BOOTB bootstrap_switch

* Calibration input, straight for +Vcal and crossed for -Vcal. VCAL sits within 0.07 V of
* mid-rail, where an NMOS alone is near off at ss_cold, so each is a transmission gate.
* After a reset from a held residue VCMI still moves as p2e falls, and Ch's bottom plate lags it
* by the gate's resistance times Ch. The resistance differs between VCALP and VCALN, so the lag
* shows as a gain between the straight and crossed samples. 16u/16u, with the 45 kohm divider in
* the bias generator, gives 0.024% at ss_cold, where 4u/4u (about 28 kohm) gave 0.26%.
xcalsp VCALP chbp CALS CALSB AVDD AVSS mdac_tg wn=16u wp=16u
xcalsn VCALN chbn CALS CALSB AVDD AVSS mdac_tg wn=16u wp=16u
xcalxp VCALN chbp CALX CALXB AVDD AVSS mdac_tg wn=16u wp=16u
xcalxn VCALP chbn CALX CALXB AVDD AVSS mdac_tg wn=16u wp=16u

* hold capacitor, four 125 fF units a side (kT/C budget, 0.5 pF)
xchp1 chtp chbp cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchp2 chtp chbp cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchp3 chtp chbp cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchp4 chtp chbp cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchn1 chtn chbn cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchn2 chtn chbn cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchn3 chtn chbn cap_cmim w=9.08e-6 l=9.08e-6 m=1
xchn4 chtn chbn cap_cmim w=9.08e-6 l=9.08e-6 m=1

* Ch bottom plate on the output, inside the hold loop. Near mid-rail at ss_cold the NMOS carries
* the feedback current, and its width adds hold margin there (with a 1.9 kohm zero resistor 8u gave
* 61 degrees and 16u 70), but a wider NMOS moves the OTA input common mode further in the first
* hold when the input common mode is off (16u: 4 mV more at tt, 50 mV low), and a wider PMOS moves
* it back. 8u with a 20u PMOS keeps that shift as it was. The PMOS costs hold margin at ss_cold
* above 16u (with a 2.1 kohm zero resistor: 16u 64.9, 20u 62.4, 24u 61.6 degrees).
xchop chbp OUTP CHO CHOB AVDD AVSS mdac_tg wn=8u wp=20u
xchon chbn OUTN CHO CHOB AVDD AVSS mdac_tg wn=8u wp=20u

* Ch top plate: to VCMI in p2e (1u, about 1 kohm at 0.3 V), to the summing node in p1
* (4u, about 300 ohm, since it sits inside the hold loop)
xchtcmp chtp CHTCM VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchtcmn chtn CHTCM VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchtinp chtp CHTIN SUMP AVSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchtinn chtn CHTIN SUMN AVSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cs and Cf; Cf bottom plates are wired to the outputs
xcaps xtp csp OUTP xtn csn OUTN mdac_cap

* Cs and Cf top plates: to VCMI in p1e, to the summing node in p2 (4u, inside the flip loop)
xxtcmp xtp XTCM VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxtcmn xtn XTCM VCMI AVSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxtinp xtp XTIN SUMP AVSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xxtinn xtn XTIN SUMN AVSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cs bottom plate samples the output in p1. Near mid-rail at ss_cold both devices of a gate are
* barely on and narrow ones have the higher threshold: 16u/16u gives at most 4.8 kohm over the
* residue range (2u/4u: 49 kohm), a 2.6 ns time constant on Cs.
xcsop csp OUTP CSO CSOB AVDD AVSS mdac_tg wn=16u wp=16u
xcson csn OUTN CSO CSOB AVDD AVSS mdac_tg wn=16u wp=16u

* DAC in p2: +Vref, -Vref, or the two bottom plates shorted for D = 0. VREFN lies 0.25 V
* below mid-rail and VREFP as far above, so an NMOS and a PMOS alone carry them; 2u and 4u give
* about 1 kohm at ss_cold, a 0.5 ns time constant on Cs.
xdacpp csp SPB VREFP AVDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdacpn csn SP VREFN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacnp csp SN VREFN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacnn csn SNB VREFP AVDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* D = 0 short, 16u/16u as the Cs sample gates: 1.3 ns on the two Cs in series at ss_cold
xdacz csp csn SZ SZB AVDD AVSS mdac_tg wn=16u wp=16u

* OTA reset in warm-up and sample cycles
xrstip SUMP RST VCMI AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstin SUMN RST VCMI AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Output reset, 16u/16u. In warm-up the OTA's second stage puts up to 4 uA a side into VCMO
* through these gates, and 1u/2u left the outputs 52 mV from VCMO at ss_cold.
xrstop OUTP VCMO RST RSTB AVDD AVSS mdac_tg wn=16u wp=16u
xrston OUTN VCMO RST RSTB AVDD AVSS mdac_tg wn=16u wp=16u

* wire loads, estimates
cwsump SUMP 0 15f
cwsumn SUMN 0 15f
cwoutp OUTP 0 50f
cwoutn OUTN 0 50f
cwchbp chbp 0 20f
cwchbn chbn 0 20f
cwcsp csp 0 20f
cwcsn csn 0 20f
.ends mdac

* Transmission gate: the NMOS carries the low half of the range and the PMOS the high half
.subckt mdac_tg A B EN ENB VDD VSS wn=1u wp=2u
xn A EN B VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends mdac_tg
