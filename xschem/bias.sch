v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -600 -460 0 0 0.6 0.6 {}
T {Self-biased NMOS beta multiplier with rppd degeneration, start-up, power-down, VCMO and VCMI} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -560 -350 0 0 {name=p1 lab=AVDD}
C {ipin.sym} -560 -320 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -560 -290 0 0 {name=p3 lab=PD}
C {ipin.sym} -560 -260 0 0 {name=p4 lab=PDB}
C {opin.sym} -560 -230 0 0 {name=p5 lab=VBP}
C {opin.sym} -560 -200 0 0 {name=p6 lab=VBN}
C {opin.sym} -560 -170 0 0 {name=p7 lab=VCMI}
C {opin.sym} -560 -140 0 0 {name=p8 lab=VCMO}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {MP1 W=5u L=0.5u ng=1} 60 -40 0 0 0.25 0.25 {}
T {PMOS unit of every current source, 1 uA/um at tt} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {MP2 W=5u L=0.5u ng=1} 580 -40 0 0 0.25 0.25 {}
T {core diode, sets VBP} 580 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {MN1 W=4u L=1u ng=1} 1100 -40 0 0 0.25 0.25 {}
T {1x side, long for matching and low offset} 1100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1540 0 0 1 {name=l14 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1580 30 0 0 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
T {MN2 W=16u L=1u ng=4} 1620 -40 0 0 0.25 0.25 {}
T {4x side of the beta multiplier} 1620 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RB w=1e-6 l=56e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l17 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2080 30 0 0 {name=l18 sig_type=std_logic lab=AVSS}
T {RB w=1u l=56u (14.5432 kohm)} 2120 -40 0 0 0.25 0.25 {}
T {sets the core current, 5.4 uA at tt} 2120 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 260 0 1 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=AVDD}
T {MP3 W=5u L=0.5u ng=1} 60 220 0 0 0.25 0.25 {}
T {one unit into the VBN diode} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 230 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 260 0 1 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 290 0 0 {name=l25 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 260 0 0 {name=l26 sig_type=std_logic lab=AVSS}
T {MN3 W=2u L=0.3u ng=1} 580 220 0 0 0.25 0.25 {}
T {same length and density as M2B, M3 and M2A in the OTA} 580 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MK l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 230 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 260 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 290 0 0 {name=l29 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1060 260 0 0 {name=l30 sig_type=std_logic lab=AVDD}
T {MK W=5u L=0.5u ng=1} 1100 220 0 0 0.25 0.25 {}
T {one unit, pulls KS high once the core runs} 1100 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MKD l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 230 0 0 {name=l31 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1540 260 0 1 {name=l32 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1580 290 0 0 {name=l33 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 260 0 0 {name=l34 sig_type=std_logic lab=AVSS}
T {MKD W=0.3u L=20u ng=1} 1620 220 0 0 0.25 0.25 {}
T {long, sinks well under 1 uA, far below the core current} 1620 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=MSU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 230 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2060 260 0 1 {name=l36 sig_type=std_logic lab=KS}
C {lab_pin.sym} 2100 290 0 0 {name=l37 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2100 260 0 0 {name=l38 sig_type=std_logic lab=AVDD}
T {MSU W=0.5u L=2u ng=1} 2140 220 0 0 0.25 0.25 {}
T {injects start-up current into VN while KS is low; weak, off once KS rises} 2140 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 520 0 1 {name=l40 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 520 0 0 {name=l42 sig_type=std_logic lab=AVDD}
T {MPDP W=1u L=0.13u ng=1} 60 480 0 0 0.25 0.25 {}
T {holds VBP at AVDD in power-down} 60 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MPDK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 490 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 520 0 1 {name=l44 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 540 550 0 0 {name=l45 sig_type=std_logic lab=KS}
C {lab_pin.sym} 540 520 0 0 {name=l46 sig_type=std_logic lab=AVDD}
T {MPDK W=0.3u L=0.13u ng=1} 580 480 0 0 0.25 0.25 {}
T {keeps start-up off in power-down} 580 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 490 0 0 {name=l47 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 520 0 1 {name=l48 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 550 0 0 {name=l49 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 520 0 0 {name=l50 sig_type=std_logic lab=AVSS}
T {MPDN W=1u L=0.13u ng=1} 1100 480 0 0 0.25 0.25 {}
T {holds VN at AVSS in power-down} 1100 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 490 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 520 0 1 {name=l52 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 550 0 0 {name=l53 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 520 0 0 {name=l54 sig_type=std_logic lab=AVSS}
T {MPDB W=1u L=0.13u ng=1} 1620 480 0 0 0.25 0.25 {}
T {holds VBN at AVSS in power-down} 1620 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 520 0 0 {name=MPDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 490 0 0 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2060 520 0 1 {name=l56 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2100 550 0 0 {name=l57 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2100 520 0 0 {name=l58 sig_type=std_logic lab=AVDD}
T {MPDA W=0.5u L=0.13u ng=1} 2140 480 0 0 0.25 0.25 {}
T {keeps the buffer mirrors off in power-down} 2140 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPDB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 780 0 1 {name=l60 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 810 0 0 {name=l61 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 780 0 0 {name=l62 sig_type=std_logic lab=AVDD}
T {MPDB2 W=0.5u L=0.13u ng=1} 60 740 0 0 0.25 0.25 {}
T {minimum size} 60 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MDT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 750 0 0 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 780 0 1 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 810 0 0 {name=l65 sig_type=std_logic lab=DT}
C {lab_pin.sym} 540 780 0 0 {name=l66 sig_type=std_logic lab=AVDD}
T {MDT W=4u L=0.13u ng=1} 580 740 0 0 0.25 0.25 {}
T {divider top switch, small against the string} 580 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 750 0 0 {name=l67 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1020 780 0 1 {name=l68 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1060 810 0 0 {name=l69 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 780 0 0 {name=l70 sig_type=std_logic lab=AVSS}
T {MDB W=2u L=0.13u ng=1} 1100 740 0 0 0.25 0.25 {}
T {divider bottom switch, small against the string} 1100 760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 780 0 0 {name=RD1 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 750 0 0 {name=l71 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1560 810 0 0 {name=l72 sig_type=std_logic lab=DA1}
T {RD1 w=1u l=9.55u (2.5 kohm)} 1600 740 0 0 0.25 0.25 {}
T {divider unit, 18 equal segments; 45 kohm in all puts 9 kohm behind VCMI, which then moves by only 0.006 mV/ns as p2e falls after the OTA is reset from a held residue at ss_cold} 1600 760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 780 0 0 {name=RD2 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 750 0 0 {name=l73 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 2080 810 0 0 {name=l74 sig_type=std_logic lab=DA2}
T {RD2 w=1u l=9.55u (2.5 kohm)} 2120 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RD3 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 0 1070 0 0 {name=l76 sig_type=std_logic lab=DA3}
T {RD3 w=1u l=9.55u (2.5 kohm)} 40 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=RD4 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l77 sig_type=std_logic lab=DA3}
C {lab_pin.sym} 520 1070 0 0 {name=l78 sig_type=std_logic lab=DA4}
T {RD4 w=1u l=9.55u (2.5 kohm)} 560 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=RD5 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1010 0 0 {name=l79 sig_type=std_logic lab=DA4}
C {lab_pin.sym} 1040 1070 0 0 {name=l80 sig_type=std_logic lab=DA5}
T {RD5 w=1u l=9.55u (2.5 kohm)} 1080 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 1040 0 0 {name=RD6 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1010 0 0 {name=l81 sig_type=std_logic lab=DA5}
C {lab_pin.sym} 1560 1070 0 0 {name=l82 sig_type=std_logic lab=DA6}
T {RD6 w=1u l=9.55u (2.5 kohm)} 1600 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 1040 0 0 {name=RD7 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1010 0 0 {name=l83 sig_type=std_logic lab=DA6}
C {lab_pin.sym} 2080 1070 0 0 {name=l84 sig_type=std_logic lab=DA7}
T {RD7 w=1u l=9.55u (2.5 kohm)} 2120 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RD8 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l85 sig_type=std_logic lab=DA7}
C {lab_pin.sym} 0 1330 0 0 {name=l86 sig_type=std_logic lab=DA8}
T {RD8 w=1u l=9.55u (2.5 kohm)} 40 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 1300 0 0 {name=RD9 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1270 0 0 {name=l87 sig_type=std_logic lab=DA8}
C {lab_pin.sym} 520 1330 0 0 {name=l88 sig_type=std_logic lab=VREFO}
T {RD9 w=1u l=9.55u (2.5 kohm)} 560 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 1300 0 0 {name=RD10 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1270 0 0 {name=l89 sig_type=std_logic lab=VREFO}
C {lab_pin.sym} 1040 1330 0 0 {name=l90 sig_type=std_logic lab=DC1}
T {RD10 w=1u l=9.55u (2.5 kohm)} 1080 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 1300 0 0 {name=RD11 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1270 0 0 {name=l91 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 1560 1330 0 0 {name=l92 sig_type=std_logic lab=DC2}
T {RD11 w=1u l=9.55u (2.5 kohm)} 1600 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 1300 0 0 {name=RD12 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1270 0 0 {name=l93 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 2080 1330 0 0 {name=l94 sig_type=std_logic lab=DC3}
T {RD12 w=1u l=9.55u (2.5 kohm)} 2120 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RD13 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l95 sig_type=std_logic lab=DC3}
C {lab_pin.sym} 0 1590 0 0 {name=l96 sig_type=std_logic lab=VCMI}
T {RD13 w=1u l=9.55u (2.5 kohm)} 40 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 1560 0 0 {name=RD14 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1530 0 0 {name=l97 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 520 1590 0 0 {name=l98 sig_type=std_logic lab=DE1}
T {RD14 w=1u l=9.55u (2.5 kohm)} 560 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 1560 0 0 {name=RD15 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1530 0 0 {name=l99 sig_type=std_logic lab=DE1}
C {lab_pin.sym} 1040 1590 0 0 {name=l100 sig_type=std_logic lab=DE2}
T {RD15 w=1u l=9.55u (2.5 kohm)} 1080 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 1560 0 0 {name=RD16 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1530 0 0 {name=l101 sig_type=std_logic lab=DE2}
C {lab_pin.sym} 1560 1590 0 0 {name=l102 sig_type=std_logic lab=DE3}
T {RD16 w=1u l=9.55u (2.5 kohm)} 1600 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 1560 0 0 {name=RD17 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1530 0 0 {name=l103 sig_type=std_logic lab=DE3}
C {lab_pin.sym} 2080 1590 0 0 {name=l104 sig_type=std_logic lab=DE4}
T {RD17 w=1u l=9.55u (2.5 kohm)} 2120 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RD18 w=1e-6 l=9.55e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l105 sig_type=std_logic lab=DE4}
C {lab_pin.sym} 0 1850 0 0 {name=l106 sig_type=std_logic lab=DB}
T {RD18 w=1u l=9.55u (2.5 kohm)} 40 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MOT l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1790 0 0 {name=l107 sig_type=std_logic lab=OT}
C {lab_pin.sym} 500 1820 0 1 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 1850 0 0 {name=l109 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 540 1820 0 0 {name=l110 sig_type=std_logic lab=AVSS}
T {MOT W=4u L=0.3u ng=1} 580 1780 0 0 0.25 0.25 {}
T {buffer tail, two VBN units: slews COC back after the kick at PD release} 580 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1820 0 0 {name=MOI l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1790 0 0 {name=l111 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1020 1820 0 1 {name=l112 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1060 1850 0 0 {name=l113 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1060 1820 0 0 {name=l114 sig_type=std_logic lab=AVSS}
T {MOI W=4u L=0.5u ng=1} 1100 1780 0 0 0.25 0.25 {}
T {weak inversion, long for matching} 1100 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1820 0 0 {name=MOF l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1790 0 0 {name=l115 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1540 1820 0 1 {name=l116 sig_type=std_logic lab=VREFO}
C {lab_pin.sym} 1580 1850 0 0 {name=l117 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1580 1820 0 0 {name=l118 sig_type=std_logic lab=AVSS}
T {MOF W=4u L=0.5u ng=1} 1620 1780 0 0 0.25 0.25 {}
T {weak inversion, long for matching} 1620 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1820 0 0 {name=MOLA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1790 0 0 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2060 1820 0 1 {name=l120 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2100 1850 0 0 {name=l121 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2100 1820 0 0 {name=l122 sig_type=std_logic lab=AVDD}
T {MOLA W=5u L=0.5u ng=1} 2140 1780 0 0 0.25 0.25 {}
T {unit size at half a unit of current} 2140 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MOLB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2050 0 0 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 2080 0 1 {name=l124 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 2110 0 0 {name=l125 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 2080 0 0 {name=l126 sig_type=std_logic lab=AVDD}
T {MOLB W=5u L=0.5u ng=1} 60 2040 0 0 0.25 0.25 {}
T {unit size at half a unit of current} 60 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2080 0 0 {name=MOA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2050 0 0 {name=l127 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 2080 0 1 {name=l128 sig_type=std_logic lab=OA}
C {lab_pin.sym} 540 2110 0 0 {name=l129 sig_type=std_logic lab=OG}
C {lab_pin.sym} 540 2080 0 0 {name=l130 sig_type=std_logic lab=AVDD}
T {MOA W=5u L=0.5u ng=1} 580 2040 0 0 0.25 0.25 {}
T {sources the feedback-side current into OG} 580 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2080 0 0 {name=MOB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 2050 0 0 {name=l131 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 2080 0 1 {name=l132 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1060 2110 0 0 {name=l133 sig_type=std_logic lab=OC}
C {lab_pin.sym} 1060 2080 0 0 {name=l134 sig_type=std_logic lab=AVDD}
T {MOB W=5u L=0.5u ng=1} 1100 2040 0 0 0.25 0.25 {}
T {copies the divider-side current} 1100 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2080 0 0 {name=MOC l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2050 0 0 {name=l135 sig_type=std_logic lab=OC}
C {lab_pin.sym} 1540 2080 0 1 {name=l136 sig_type=std_logic lab=OC}
C {lab_pin.sym} 1580 2110 0 0 {name=l137 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 2080 0 0 {name=l138 sig_type=std_logic lab=AVSS}
T {MOC W=2.5u L=2u ng=1} 1620 2040 0 0 0.25 0.25 {}
T {narrow and long, so OC and OG sit high enough that MOD stays saturated at ff_hot} 1620 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2080 0 0 {name=MOD l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 2050 0 0 {name=l139 sig_type=std_logic lab=OG}
C {lab_pin.sym} 2060 2080 0 1 {name=l140 sig_type=std_logic lab=OC}
C {lab_pin.sym} 2100 2110 0 0 {name=l141 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2100 2080 0 0 {name=l142 sig_type=std_logic lab=AVSS}
T {MOD W=2.5u L=2u ng=1} 2140 2040 0 0 0.25 0.25 {}
T {sinks the divider-side current from OG} 2140 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MOS l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2310 0 0 {name=l143 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} -20 2340 0 1 {name=l144 sig_type=std_logic lab=OG}
C {lab_pin.sym} 20 2370 0 0 {name=l145 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 2340 0 0 {name=l146 sig_type=std_logic lab=AVSS}
T {MOS W=8u L=2u ng=1} 60 2300 0 0 0.25 0.25 {}
T {OG sits near OC with MOP alone; the warm-up load moves it by under 80 mV} 60 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2340 0 0 {name=MOP l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2310 0 0 {name=l147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 2340 0 1 {name=l148 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 2370 0 0 {name=l149 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 540 2340 0 0 {name=l150 sig_type=std_logic lab=AVDD}
T {MOP W=20u L=0.5u ng=1} 580 2300 0 0 0.25 0.25 {}
T {four units: in warm-up the OTA draws up to 11 uA from VCMO at ff_hot} 580 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2340 0 0 {name=COC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2310 0 0 {name=l151 sig_type=std_logic lab=OG}
C {lab_pin.sym} 1040 2370 0 0 {name=l152 sig_type=std_logic lab=OZ}
T {COC 40x40 um (2400 fF)} 1080 2300 0 0 0.25 0.25 {}
T {Miller capacitor; the unity-gain frequency must stay well under gm(MOS)/CVCMO} 1080 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 2600 0 0 {name=ROZ w=1e-6 l=100e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l163 sig_type=std_logic lab=OZ}
C {lab_pin.sym} 520 2630 0 0 {name=l164 sig_type=std_logic lab=VCMO}
T {ROZ w=1u l=100u (26 kohm)} 560 2560 0 0 0.25 0.25 {}
T {nulling resistor; its zero lifts the phase at crossover when the OTA outputs load VCMO in warm-up} 560 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2340 0 0 {name=MPDG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 2310 0 0 {name=l153 sig_type=std_logic lab=OG}
C {lab_pin.sym} 1540 2340 0 1 {name=l154 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580 2370 0 0 {name=l155 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 2340 0 0 {name=l156 sig_type=std_logic lab=AVSS}
T {MPDG W=0.5u L=0.13u ng=1} 1620 2300 0 0 0.25 0.25 {}
T {keeps the buffer sink off in power-down} 1620 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2340 0 0 {name=CVCMO model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2310 0 0 {name=l157 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2080 2370 0 0 {name=l158 sig_type=std_logic lab=AVSS}
T {CVCMO 50x50 um (3750 fF)} 2120 2300 0 0 0.25 0.25 {}
T {3.75 pF, absorbs the switched loads and sets the buffer bandwidth} 2120 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CVCMI model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l159 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 2630 0 0 {name=l160 sig_type=std_logic lab=AVSS}
T {CVCMI 50x50 um (3750 fF)} 40 2560 0 0 0.25 0.25 {}
T {3.75 pF, absorbs the top-plate reset charge} 40 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2600 0 0 {name=CVBN model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 0 {name=l161 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 2630 0 0 {name=l162 sig_type=std_logic lab=AVSS}
T {CVBN 25x25 um (937.5 fF)} 1080 2560 0 0 0.25 0.25 {}
T {0.94 pF, absorbs the CMFB refresh charge} 1080 2580 0 0 0.25 0.25 {}
