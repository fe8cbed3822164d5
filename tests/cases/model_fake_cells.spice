* Stand-in cells with known answers for the model block-run tests

* Comparator tripping at REFP - REFN over 4 plus fake_offset, its output at a rail within 10 uV
.subckt comparator AVDD AVSS INP INN REFP REFN TRK TRKB LAT OUT
BOUT OUT AVSS V = V(AVDD) * (0.5 + 0.5 * tanh(1e5 * (V(INP) - V(INN) - (V(REFP) - V(REFN)) / 4 - {fake_offset})))
.ends

* OTA with vod = 2 tanh(1000 vid / 2) around VCMO, 1 kohm out, first-stage and CMFB nodes present
.subckt ota AVDD AVSS INP INN OUTP OUTN VBP VBN VCMO PD PDB CMA CMAB CMB CMBB
EO1P o1p 0 INP 0 1
EO1N o1n 0 INN 0 1
RC1 vctl1 0 1meg
RC2 vctl2 0 1meg
BP outp_ideal 0 V = V(VCMO) + tanh(500 * (V(INP) - V(INN)))
BN outn_ideal 0 V = V(VCMO) - tanh(500 * (V(INP) - V(INN)))
ROP outp_ideal OUTP 1k
RON outn_ideal OUTN 1k
CIP INP 0 100f
CIN INN 0 100f
.ends

* Bias with VCMO fake_vcmo above mid-supply
.subckt bias AVDD AVSS PD PDB VBP VBN VCMI VCMO
VVCMI VCMI 0 0.3
VVCMO VCMO 0 {vdd / 2 + fake_vcmo}
VVBN VBN 0 0.4
VVBP VBP 0 0.7
RVCMI VCMI 0 1meg
.ends

* Capacitor pair: Cs 600 fF and Cf 500 fF
.subckt mdac_cap TOPP CSP CFP TOPN CSN CFN
CSP TOPP CSP 600f
CFP TOPP CFP 500f
CSN TOPN CSN 600f
CFN TOPN CFN 500f
.ends

* Input switch held open
.subckt bootstrap_switch AVDD AVSS IN OUT EN ENB
ROFF IN OUT 1e12
.ends
