v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/donacyc.sym} 0 0 0 0 {name=xmacro}
C {iopin.sym} -60 -220 0 0 {name=p1 lab=n_avdd}
C {iopin.sym} -60 200 0 0 {name=p2 lab=n_avss}
C {iopin.sym} 60 -220 0 0 {name=p3 lab=n_dvdd}
C {iopin.sym} 60 200 0 0 {name=p4 lab=n_dvss}
C {iopin.sym} -200 -140 0 1 {name=p5 lab=n_vinp}
C {iopin.sym} -200 -120 0 1 {name=p6 lab=n_vinn}
C {iopin.sym} -200 -100 0 1 {name=p7 lab=n_vrefp}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=n_vrefn}
C {iopin.sym} -200 -60 0 1 {name=p9 lab=n_vcalp}
C {iopin.sym} -200 -40 0 1 {name=p10 lab=n_vcaln}
C {iopin.sym} -200 0 0 1 {name=p11 lab=n_clk}
C {iopin.sym} -200 20 0 1 {name=p12 lab=n_reset_n}
C {iopin.sym} -200 40 0 1 {name=p13 lab=n_pd}
C {iopin.sym} -200 60 0 1 {name=p14 lab=n_cal}
C {iopin.sym} -200 80 0 1 {name=p15 lab=n_cal_avg2}
C {iopin.sym} -200 100 0 1 {name=p16 lab=n_cal_avg1}
C {iopin.sym} -200 120 0 1 {name=p17 lab=n_cal_avg0}
C {iopin.sym} 200 -140 0 0 {name=p18 lab=n_code9}
C {iopin.sym} 200 -120 0 0 {name=p19 lab=n_code8}
C {iopin.sym} 200 -100 0 0 {name=p20 lab=n_code7}
C {iopin.sym} 200 -80 0 0 {name=p21 lab=n_code6}
C {iopin.sym} 200 -60 0 0 {name=p22 lab=n_code5}
C {iopin.sym} 200 -40 0 0 {name=p23 lab=n_code4}
C {iopin.sym} 200 -20 0 0 {name=p24 lab=n_code3}
C {iopin.sym} 200 0 0 0 {name=p25 lab=n_code2}
C {iopin.sym} 200 20 0 0 {name=p26 lab=n_code1}
C {iopin.sym} 200 40 0 0 {name=p27 lab=n_code0}
C {iopin.sym} 200 80 0 0 {name=p28 lab=n_valid}
C {iopin.sym} 200 100 0 0 {name=p29 lab=n_ready}
C {iopin.sym} 200 120 0 0 {name=p30 lab=n_cal_err}
