* Donacyc bench parts built from kit devices

* Transmission gate
.subckt tg a b on onb vdd vss
XN a on b vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XP a onb b vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends

* Switch driver: two kit inverters on DVDD behind a 50 ohm source
.subckt drv in x xb vdd vss
X1 xb in vdd vss sg13g2_inv_2
X2 x xb vdd vss sg13g2_inv_2
.ends
