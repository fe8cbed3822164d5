v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} -600 -460 0 0 0.6 0.6 {}
T {PMOS input telescopic first stage, NMOS common-source second stage, switched-capacitor CMFB on both stages} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -560 -350 0 0 {name=p1 lab=AVDD}
C {ipin.sym} -560 -320 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -560 -290 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 -260 0 0 {name=p4 lab=INN}
C {opin.sym} -560 -230 0 0 {name=p5 lab=OUTP}
C {opin.sym} -560 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -560 -170 0 0 {name=p7 lab=VBP}
C {ipin.sym} -560 -140 0 0 {name=p8 lab=VBN}
C {ipin.sym} -560 -110 0 0 {name=p9 lab=VCMO}
C {ipin.sym} -560 -80 0 0 {name=p10 lab=PD}
C {ipin.sym} -560 -50 0 0 {name=p11 lab=PDB}
C {ipin.sym} -560 -20 0 0 {name=p12 lab=CMA}
C {ipin.sym} -560 10 0 0 {name=p13 lab=CMAB}
C {ipin.sym} -560 40 0 0 {name=p14 lab=CMB}
C {ipin.sym} -560 70 0 0 {name=p15 lab=CMBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {MT W=80u L=0.5u ng=8} 60 -40 0 0 0.25 0.25 {}
T {16 bias units, 86 uA at tt; L as the bias unit for mirror accuracy} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M1P l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=TAIL}
T {M1P W=40u L=0.3u ng=4} 580 -40 0 0 0.25 0.25 {}
T {moderate inversion for gm; L 0.3 for gain at low Vds} 580 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPCP l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=AVDD}
T {MPCP W=40u L=0.5u ng=4} 1100 -40 0 0 0.25 0.25 {}
T {gate at AVSS, so D1 sits one VSG above it and tracks the corners} 1100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNCP l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1540 0 0 1 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 30 0 0 {name=l15 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
T {MNCP W=40u L=0.5u ng=4} 1620 -40 0 0 0.25 0.25 {}
T {low density keeps VGS small, so M3 keeps its drain voltage} 1620 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M3P l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 2060 0 0 1 {name=l18 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 2100 30 0 0 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {M3P W=16u L=0.3u ng=2} 2140 -40 0 0 0.25 0.25 {}
T {same length and density as M2A, so O1 sits at the gate voltage M2A needs} 2140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M2AP l=0.3u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.035p ad=3.61p ps=30.62u pd=20.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {M2AP W=19u L=0.3u ng=4} 60 220 0 0 0.25 0.25 {}
T {gm for the output pole; length and density as M3; with M2B balances M4} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M2BP l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 230 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 260 0 1 {name=l26 sig_type=std_logic lab=VCTL2}
C {lab_pin.sym} 540 290 0 0 {name=l27 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 260 0 0 {name=l28 sig_type=std_logic lab=AVSS}
T {M2BP W=8u L=0.3u ng=2} 580 220 0 0 0.25 0.25 {}
T {CMFB share of the second stage at the VBN density} 580 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M4P l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=18.6p ad=18.6p ps=103.72u pd=103.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 230 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 260 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 290 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 260 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {M4P W=90u L=0.5u ng=9} 1100 220 0 0 0.25 0.25 {}
T {18 bias units, 97 uA at tt; long for output resistance} 1100 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=RZP w=1e-6 l=9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 230 0 0 {name=l33 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1560 290 0 0 {name=l34 sig_type=std_logic lab=ZP}
T {RZP w=1u l=9u (2.38 kohm)} 1600 220 0 0 0.25 0.25 {}
T {2.4 kohm, over 1/gm of M2A: a left-half-plane zero near the hold loop crossing} 1600 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 260 0 0 {name=CCP model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 230 0 0 {name=l35 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2080 290 0 0 {name=l36 sig_type=std_logic lab=OUTP}
T {CCP 30.5x30.5 um (1395.375 fF)} 2120 220 0 0 0.25 0.25 {}
T {1.4 pF, at least 1.3 pF for the noise budget} 2120 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=VCTL2}
T {C1P 10x10 um (150 fF)} 40 480 0 0 0.25 0.25 {}
T {150 fF, large against the M2B gate so VCTL2 follows the output common mode} 40 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=C2P model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l39 sig_type=std_logic lab=L2P}
C {lab_pin.sym} 520 550 0 0 {name=l40 sig_type=std_logic lab=R2P}
T {C2P 6x6 um (54 fF)} 560 480 0 0 0.25 0.25 {}
T {54 fF, a third of the main capacitor, refresh over a few cycles} 560 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=SA1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=L2P}
C {lab_pin.sym} 1020 520 0 1 {name=l42 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1060 550 0 0 {name=l43 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1060 520 0 0 {name=l44 sig_type=std_logic lab=AVSS}
T {SA1NP W=1u L=0.13u ng=1} 1100 480 0 0 0.25 0.25 {}
T {transmission gate at mid-supply, minimum length} 1100 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=SA1PP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 0 {name=l45 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 520 0 1 {name=l46 sig_type=std_logic lab=CMAB}
C {lab_pin.sym} 1580 550 0 0 {name=l47 sig_type=std_logic lab=L2P}
C {lab_pin.sym} 1580 520 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {SA1PP W=2u L=0.13u ng=1} 1620 480 0 0 0.25 0.25 {}
T {PMOS half, twice the NMOS width} 1620 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=SA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 490 0 0 {name=l49 sig_type=std_logic lab=R2P}
C {lab_pin.sym} 2060 520 0 1 {name=l50 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2100 550 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 520 0 0 {name=l52 sig_type=std_logic lab=AVSS}
T {SA2P W=1u L=0.13u ng=1} 2140 480 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 2140 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=SB1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 0 {name=l53 sig_type=std_logic lab=L2P}
C {lab_pin.sym} -20 780 0 1 {name=l54 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 20 810 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 780 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {SB1NP W=1u L=0.13u ng=1} 60 740 0 0 0.25 0.25 {}
T {transmission gate on the output swing} 60 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=SB1PP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 750 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 780 0 1 {name=l58 sig_type=std_logic lab=CMBB}
C {lab_pin.sym} 540 810 0 0 {name=l59 sig_type=std_logic lab=L2P}
C {lab_pin.sym} 540 780 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {SB1PP W=2u L=0.13u ng=1} 580 740 0 0 0.25 0.25 {}
T {PMOS half, twice the NMOS width} 580 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=SB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 750 0 0 {name=l61 sig_type=std_logic lab=R2P}
C {lab_pin.sym} 1020 780 0 1 {name=l62 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1060 810 0 0 {name=l63 sig_type=std_logic lab=VCTL2}
C {lab_pin.sym} 1060 780 0 0 {name=l64 sig_type=std_logic lab=AVSS}
T {SB2P W=1u L=0.13u ng=1} 1100 740 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 1100 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=C1AP model=cap_cmim w=7.1e-6 l=7.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l65 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1560 810 0 0 {name=l66 sig_type=std_logic lab=VCTL1}
T {C1AP 7.1x7.1 um (75.6 fF)} 1600 740 0 0 0.25 0.25 {}
T {75 fF, large against the switch charge on VCTL1, small against CC} 1600 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 780 0 0 {name=C2AP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l67 sig_type=std_logic lab=LAP}
C {lab_pin.sym} 2080 810 0 0 {name=l68 sig_type=std_logic lab=RAP}
T {C2AP 5x5 um (37.5 fF)} 2120 740 0 0 0.25 0.25 {}
T {18 fF, half the main capacitor} 2120 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=SA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1010 0 0 {name=l69 sig_type=std_logic lab=LAP}
C {lab_pin.sym} -20 1040 0 1 {name=l70 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 20 1070 0 0 {name=l71 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 20 1040 0 0 {name=l72 sig_type=std_logic lab=AVSS}
T {SA3P W=1u L=0.13u ng=1} 60 1000 0 0 0.25 0.25 {}
T {clears the refresh capacitor in p1; minimum size, low charge injection} 60 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=SB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1010 0 0 {name=l73 sig_type=std_logic lab=LAP}
C {lab_pin.sym} 500 1040 0 1 {name=l74 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 540 1070 0 0 {name=l75 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 540 1040 0 0 {name=l76 sig_type=std_logic lab=AVSS}
T {SB3P W=1u L=0.13u ng=1} 580 1000 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 580 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=SB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1010 0 0 {name=l77 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1020 1040 0 1 {name=l78 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1060 1070 0 0 {name=l79 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 1060 1040 0 0 {name=l80 sig_type=std_logic lab=AVSS}
T {SB4P W=1u L=0.13u ng=1} 1100 1000 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 1100 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=MPOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1010 0 0 {name=l81 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1540 1040 0 1 {name=l82 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 1070 0 0 {name=l83 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l84 sig_type=std_logic lab=AVSS}
T {MPOP W=0.5u L=0.13u ng=1} 1620 1000 0 0 0.25 0.25 {}
T {power-down pull-down, minimum size} 1620 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=M1N l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1270 0 0 {name=l89 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 1300 0 1 {name=l90 sig_type=std_logic lab=INN}
C {lab_pin.sym} 540 1330 0 0 {name=l91 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 540 1300 0 0 {name=l92 sig_type=std_logic lab=TAIL}
T {M1N W=40u L=0.3u ng=4} 580 1260 0 0 0.25 0.25 {}
T {moderate inversion for gm; L 0.3 for gain at low Vds} 580 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=MPCN l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1270 0 0 {name=l93 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1020 1300 0 1 {name=l94 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 1330 0 0 {name=l95 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1060 1300 0 0 {name=l96 sig_type=std_logic lab=AVDD}
T {MPCN W=40u L=0.5u ng=4} 1100 1260 0 0 0.25 0.25 {}
T {gate at AVSS, so D1 sits one VSG above it and tracks the corners} 1100 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MNCN l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1270 0 0 {name=l97 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1540 1300 0 1 {name=l98 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 1330 0 0 {name=l99 sig_type=std_logic lab=NCN}
C {lab_pin.sym} 1580 1300 0 0 {name=l100 sig_type=std_logic lab=AVSS}
T {MNCN W=40u L=0.5u ng=4} 1620 1260 0 0 0.25 0.25 {}
T {low density keeps VGS small, so M3 keeps its drain voltage} 1620 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1300 0 0 {name=M3N l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1270 0 0 {name=l101 sig_type=std_logic lab=NCN}
C {lab_pin.sym} 2060 1300 0 1 {name=l102 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 2100 1330 0 0 {name=l103 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2100 1300 0 0 {name=l104 sig_type=std_logic lab=AVSS}
T {M3N W=16u L=0.3u ng=2} 2140 1260 0 0 0.25 0.25 {}
T {same length and density as M2A, so O1 sits at the gate voltage M2A needs} 2140 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M2AN l=0.3u w=19u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.035p ad=3.61p ps=30.62u pd=20.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1530 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1560 0 1 {name=l106 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 20 1590 0 0 {name=l107 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1560 0 0 {name=l108 sig_type=std_logic lab=AVSS}
T {M2AN W=19u L=0.3u ng=4} 60 1520 0 0 0.25 0.25 {}
T {gm for the output pole; length and density as M3; with M2B balances M4} 60 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=M2BN l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1530 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 1560 0 1 {name=l110 sig_type=std_logic lab=VCTL2}
C {lab_pin.sym} 540 1590 0 0 {name=l111 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 1560 0 0 {name=l112 sig_type=std_logic lab=AVSS}
T {M2BN W=8u L=0.3u ng=2} 580 1520 0 0 0.25 0.25 {}
T {CMFB share of the second stage at the VBN density} 580 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=M4N l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X as=18.6p ad=18.6p ps=103.72u pd=103.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1530 0 0 {name=l113 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 1560 0 1 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 1590 0 0 {name=l115 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 1560 0 0 {name=l116 sig_type=std_logic lab=AVDD}
T {M4N W=90u L=0.5u ng=9} 1100 1520 0 0 0.25 0.25 {}
T {18 bias units, 97 uA at tt; long for output resistance} 1100 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 1560 0 0 {name=RZN w=1e-6 l=9e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1530 0 0 {name=l117 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1560 1590 0 0 {name=l118 sig_type=std_logic lab=ZN}
T {RZN w=1u l=9u (2.38 kohm)} 1600 1520 0 0 0.25 0.25 {}
T {2.4 kohm, over 1/gm of M2A: a left-half-plane zero near the hold loop crossing} 1600 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1560 0 0 {name=CCN model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1530 0 0 {name=l119 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 2080 1590 0 0 {name=l120 sig_type=std_logic lab=OUTN}
T {CCN 30.5x30.5 um (1395.375 fF)} 2120 1520 0 0 0.25 0.25 {}
T {1.4 pF, at least 1.3 pF for the noise budget} 2120 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C1N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 1850 0 0 {name=l122 sig_type=std_logic lab=VCTL2}
T {C1N 10x10 um (150 fF)} 40 1780 0 0 0.25 0.25 {}
T {150 fF, large against the M2B gate so VCTL2 follows the output common mode} 40 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 1820 0 0 {name=C2N model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l123 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 520 1850 0 0 {name=l124 sig_type=std_logic lab=R2N}
T {C2N 6x6 um (54 fF)} 560 1780 0 0 0.25 0.25 {}
T {54 fF, a third of the main capacitor, refresh over a few cycles} 560 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=SA1NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1790 0 0 {name=l125 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 1020 1820 0 1 {name=l126 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1060 1850 0 0 {name=l127 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1060 1820 0 0 {name=l128 sig_type=std_logic lab=AVSS}
T {SA1NN W=1u L=0.13u ng=1} 1100 1780 0 0 0.25 0.25 {}
T {transmission gate at mid-supply, minimum length} 1100 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1820 0 0 {name=SA1PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1790 0 0 {name=l129 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1540 1820 0 1 {name=l130 sig_type=std_logic lab=CMAB}
C {lab_pin.sym} 1580 1850 0 0 {name=l131 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 1580 1820 0 0 {name=l132 sig_type=std_logic lab=AVDD}
T {SA1PN W=2u L=0.13u ng=1} 1620 1780 0 0 0.25 0.25 {}
T {PMOS half, twice the NMOS width} 1620 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1820 0 0 {name=SA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1790 0 0 {name=l133 sig_type=std_logic lab=R2N}
C {lab_pin.sym} 2060 1820 0 1 {name=l134 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 2100 1850 0 0 {name=l135 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 1820 0 0 {name=l136 sig_type=std_logic lab=AVSS}
T {SA2N W=1u L=0.13u ng=1} 2140 1780 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 2140 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=SB1NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2050 0 0 {name=l137 sig_type=std_logic lab=L2N}
C {lab_pin.sym} -20 2080 0 1 {name=l138 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 20 2110 0 0 {name=l139 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 2080 0 0 {name=l140 sig_type=std_logic lab=AVSS}
T {SB1NN W=1u L=0.13u ng=1} 60 2040 0 0 0.25 0.25 {}
T {transmission gate on the output swing} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=SB1PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2050 0 0 {name=l141 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 2080 0 1 {name=l142 sig_type=std_logic lab=CMBB}
C {lab_pin.sym} 540 2110 0 0 {name=l143 sig_type=std_logic lab=L2N}
C {lab_pin.sym} 540 2080 0 0 {name=l144 sig_type=std_logic lab=AVDD}
T {SB1PN W=2u L=0.13u ng=1} 580 2040 0 0 0.25 0.25 {}
T {PMOS half, twice the NMOS width} 580 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=SB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 2050 0 0 {name=l145 sig_type=std_logic lab=R2N}
C {lab_pin.sym} 1020 2080 0 1 {name=l146 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1060 2110 0 0 {name=l147 sig_type=std_logic lab=VCTL2}
C {lab_pin.sym} 1060 2080 0 0 {name=l148 sig_type=std_logic lab=AVSS}
T {SB2N W=1u L=0.13u ng=1} 1100 2040 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 1100 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2080 0 0 {name=C1AN model=cap_cmim w=7.1e-6 l=7.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2050 0 0 {name=l149 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1560 2110 0 0 {name=l150 sig_type=std_logic lab=VCTL1}
T {C1AN 7.1x7.1 um (75.6 fF)} 1600 2040 0 0 0.25 0.25 {}
T {75 fF, large against the switch charge on VCTL1, small against CC} 1600 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2080 0 0 {name=C2AN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2050 0 0 {name=l151 sig_type=std_logic lab=LAN}
C {lab_pin.sym} 2080 2110 0 0 {name=l152 sig_type=std_logic lab=RAN}
T {C2AN 5x5 um (37.5 fF)} 2120 2040 0 0 0.25 0.25 {}
T {18 fF, half the main capacitor} 2120 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=SA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2310 0 0 {name=l153 sig_type=std_logic lab=LAN}
C {lab_pin.sym} -20 2340 0 1 {name=l154 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 20 2370 0 0 {name=l155 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 20 2340 0 0 {name=l156 sig_type=std_logic lab=AVSS}
T {SA3N W=1u L=0.13u ng=1} 60 2300 0 0 0.25 0.25 {}
T {clears the refresh capacitor in p1; minimum size, low charge injection} 60 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2340 0 0 {name=SB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2310 0 0 {name=l157 sig_type=std_logic lab=LAN}
C {lab_pin.sym} 500 2340 0 1 {name=l158 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 540 2370 0 0 {name=l159 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 540 2340 0 0 {name=l160 sig_type=std_logic lab=AVSS}
T {SB3N W=1u L=0.13u ng=1} 580 2300 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 580 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2340 0 0 {name=SB4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 2310 0 0 {name=l161 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1020 2340 0 1 {name=l162 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1060 2370 0 0 {name=l163 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 1060 2340 0 0 {name=l164 sig_type=std_logic lab=AVSS}
T {SB4N W=1u L=0.13u ng=1} 1100 2300 0 0 0.25 0.25 {}
T {NMOS alone near 0.35 V} 1100 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2340 0 0 {name=MPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2310 0 0 {name=l165 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1540 2340 0 1 {name=l166 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 2370 0 0 {name=l167 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 2340 0 0 {name=l168 sig_type=std_logic lab=AVSS}
T {MPON W=0.5u L=0.13u ng=1} 1620 2300 0 0 0.25 0.25 {}
T {power-down pull-down, minimum size} 1620 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MBP l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2570 0 0 {name=l173 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 2600 0 1 {name=l174 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 2630 0 0 {name=l175 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 540 2600 0 0 {name=l176 sig_type=std_logic lab=AVDD}
T {MBP W=10u L=0.5u ng=2} 580 2560 0 0 0.25 0.25 {}
T {two units feed the VGS multiplier and its resistors} 580 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MB l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 2570 0 0 {name=l177 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 2600 0 1 {name=l178 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1060 2630 0 0 {name=l179 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 2600 0 0 {name=l180 sig_type=std_logic lab=AVSS}
T {MB W=4u L=0.3u ng=2} 1100 2560 0 0 0.25 0.25 {}
T {VGS multiplier at the M3 density, so VBNC tracks O1} 1100 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 2600 0 0 {name=RB1 w=0.5e-6 l=60e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2570 0 0 {name=l181 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1560 2630 0 0 {name=l182 sig_type=std_logic lab=GB}
T {RB1 w=0.5u l=60u (30.97 kohm)} 1600 2560 0 0 0.25 0.25 {}
T {VBNC = VGS (1 + RB1/RB2), about 1.3 VGS, M3 keeps about 0.15 V} 1600 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 2600 0 0 {name=RB2 w=0.5e-6 l=192e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2570 0 0 {name=l183 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2080 2630 0 0 {name=l184 sig_type=std_logic lab=AVSS}
T {RB2 w=0.5u l=192u (98.7961 kohm)} 2120 2560 0 0 0.25 0.25 {}
T {long, so the divider takes under 3 uA} 2120 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2830 0 0 {name=l185 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} -20 2860 0 1 {name=l186 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 2890 0 0 {name=l187 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 2860 0 0 {name=l188 sig_type=std_logic lab=AVSS}
T {MPC1 W=0.5u L=0.13u ng=1} 60 2820 0 0 0.25 0.25 {}
T {power-down pull-down, minimum size} 60 2840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2860 0 0 {name=MPC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2830 0 0 {name=l189 sig_type=std_logic lab=VCTL2}
C {lab_pin.sym} 500 2860 0 1 {name=l190 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 2890 0 0 {name=l191 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 2860 0 0 {name=l192 sig_type=std_logic lab=AVSS}
T {MPC2 W=0.5u L=0.13u ng=1} 580 2820 0 0 0.25 0.25 {}
T {power-down pull-down, minimum size} 580 2840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2860 0 0 {name=MDUM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 2830 0 0 {name=l193 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 1020 2860 0 1 {name=l194 sig_type=std_logic lab=CMBB}
C {lab_pin.sym} 1060 2890 0 0 {name=l195 sig_type=std_logic lab=VCTL1}
C {lab_pin.sym} 1060 2860 0 0 {name=l196 sig_type=std_logic lab=AVSS}
T {MDUM W=1u L=0.13u ng=1} 1100 2820 0 0 0.25 0.25 {}
T {Dummy on VCTL1, half the width of SB4P and SB4N together. It takes back their channel charge when CMB falls, which otherwise lifts O1 by 20 mV in p1.} 1100 2840 0 0 0.25 0.25 {}
