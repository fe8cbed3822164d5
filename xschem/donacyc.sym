v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@AVDD @@AVSS @@DVDD @@DVSS @@VINP @@VINN @@VREFP @@VREFN @@VCALP @@VCALN @@CLK @@RESET_N @@PD @@CAL @@CAL_AVG2 @@CAL_AVG1 @@CAL_AVG0 @@CODE9 @@CODE8 @@CODE7 @@CODE6 @@CODE5 @@CODE4 @@CODE3 @@CODE2 @@CODE1 @@CODE0 @@VALID @@READY @@CAL_ERR @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -180 -200 180 -200 {}
L 4 180 -200 180 180 {}
L 4 180 180 -180 180 {}
L 4 -180 180 -180 -200 {}
L 4 -60 -220 -60 -200 {}
L 4 -60 180 -60 200 {}
L 4 60 -220 60 -200 {}
L 4 60 180 60 200 {}
L 4 -200 -140 -180 -140 {}
L 4 -200 -120 -180 -120 {}
L 4 -200 -100 -180 -100 {}
L 4 -200 -80 -180 -80 {}
L 4 -200 -60 -180 -60 {}
L 4 -200 -40 -180 -40 {}
L 4 -200 0 -180 0 {}
L 4 -200 20 -180 20 {}
L 4 -200 40 -180 40 {}
L 4 -200 60 -180 60 {}
L 4 -200 80 -180 80 {}
L 4 -200 100 -180 100 {}
L 4 -200 120 -180 120 {}
L 4 180 -140 200 -140 {}
L 4 180 -120 200 -120 {}
L 4 180 -100 200 -100 {}
L 4 180 -80 200 -80 {}
L 4 180 -60 200 -60 {}
L 4 180 -40 200 -40 {}
L 4 180 -20 200 -20 {}
L 4 180 0 200 0 {}
L 4 180 20 200 20 {}
L 4 180 40 200 40 {}
L 4 180 80 200 80 {}
L 4 180 100 200 100 {}
L 4 180 120 200 120 {}
B 5 -62.5 -222.5 -57.5 -217.5 {name=AVDD dir=inout}
B 5 -62.5 197.5 -57.5 202.5 {name=AVSS dir=inout}
B 5 57.5 -222.5 62.5 -217.5 {name=DVDD dir=inout}
B 5 57.5 197.5 62.5 202.5 {name=DVSS dir=inout}
B 5 -202.5 -142.5 -197.5 -137.5 {name=VINP dir=in}
B 5 -202.5 -122.5 -197.5 -117.5 {name=VINN dir=in}
B 5 -202.5 -102.5 -197.5 -97.5 {name=VREFP dir=in}
B 5 -202.5 -82.5 -197.5 -77.5 {name=VREFN dir=in}
B 5 -202.5 -62.5 -197.5 -57.5 {name=VCALP dir=in}
B 5 -202.5 -42.5 -197.5 -37.5 {name=VCALN dir=in}
B 5 -202.5 -2.5 -197.5 2.5 {name=CLK dir=in}
B 5 -202.5 17.5 -197.5 22.5 {name=RESET_N dir=in}
B 5 -202.5 37.5 -197.5 42.5 {name=PD dir=in}
B 5 -202.5 57.5 -197.5 62.5 {name=CAL dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=CAL_AVG2 dir=in}
B 5 -202.5 97.5 -197.5 102.5 {name=CAL_AVG1 dir=in}
B 5 -202.5 117.5 -197.5 122.5 {name=CAL_AVG0 dir=in}
B 5 197.5 -142.5 202.5 -137.5 {name=CODE9 dir=out}
B 5 197.5 -122.5 202.5 -117.5 {name=CODE8 dir=out}
B 5 197.5 -102.5 202.5 -97.5 {name=CODE7 dir=out}
B 5 197.5 -82.5 202.5 -77.5 {name=CODE6 dir=out}
B 5 197.5 -62.5 202.5 -57.5 {name=CODE5 dir=out}
B 5 197.5 -42.5 202.5 -37.5 {name=CODE4 dir=out}
B 5 197.5 -22.5 202.5 -17.5 {name=CODE3 dir=out}
B 5 197.5 -2.5 202.5 2.5 {name=CODE2 dir=out}
B 5 197.5 17.5 202.5 22.5 {name=CODE1 dir=out}
B 5 197.5 37.5 202.5 42.5 {name=CODE0 dir=out}
B 5 197.5 77.5 202.5 82.5 {name=VALID dir=out}
B 5 197.5 97.5 202.5 102.5 {name=READY dir=out}
B 5 197.5 117.5 202.5 122.5 {name=CAL_ERR dir=out}
T {AVDD} -76 -195 0 0 0.2 0.2 {}
T {AVSS} -76 163 0 0 0.2 0.2 {}
T {DVDD} 44 -195 0 0 0.2 0.2 {}
T {DVSS} 44 163 0 0 0.2 0.2 {}
T {VINP} -175 -146 0 0 0.2 0.2 {}
T {VINN} -175 -126 0 0 0.2 0.2 {}
T {VREFP} -175 -106 0 0 0.2 0.2 {}
T {VREFN} -175 -86 0 0 0.2 0.2 {}
T {VCALP} -175 -66 0 0 0.2 0.2 {}
T {VCALN} -175 -46 0 0 0.2 0.2 {}
T {CLK} -175 -6 0 0 0.2 0.2 {}
T {RESET_N} -175 14 0 0 0.2 0.2 {}
T {PD} -175 34 0 0 0.2 0.2 {}
T {CAL} -175 54 0 0 0.2 0.2 {}
T {CAL_AVG2} -175 74 0 0 0.2 0.2 {}
T {CAL_AVG1} -175 94 0 0 0.2 0.2 {}
T {CAL_AVG0} -175 114 0 0 0.2 0.2 {}
T {CODE9} 175 -146 0 1 0.2 0.2 {}
T {CODE8} 175 -126 0 1 0.2 0.2 {}
T {CODE7} 175 -106 0 1 0.2 0.2 {}
T {CODE6} 175 -86 0 1 0.2 0.2 {}
T {CODE5} 175 -66 0 1 0.2 0.2 {}
T {CODE4} 175 -46 0 1 0.2 0.2 {}
T {CODE3} 175 -26 0 1 0.2 0.2 {}
T {CODE2} 175 -6 0 1 0.2 0.2 {}
T {CODE1} 175 14 0 1 0.2 0.2 {}
T {CODE0} 175 34 0 1 0.2 0.2 {}
T {VALID} 175 74 0 1 0.2 0.2 {}
T {READY} 175 94 0 1 0.2 0.2 {}
T {CAL_ERR} 175 114 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -180 -230 0 0 0.25 0.25 {}
T {10-bit cyclic ADC} -60 0 0 0 0.2 0.2 {}
