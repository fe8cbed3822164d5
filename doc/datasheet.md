# Donacyc datasheet

Donacyc is a 10-bit, 250 kS/s cyclic ADC hard macro in IHP SG13G2. One 1.5-bit stage with a
single capacitor pair resolves every bit, and its loop gain alpha and reference gain beta are
calibrated in the foreground by forced decisions, so you get 10-bit linearity from 0.5 pF
capacitors and an OTA of 54 to 60 dB DC gain. The macro runs from 1.08 to 1.32 V over -40 to 125 C, takes 12
cycles of a 3 MHz clock for a conversion, powers down between bursts and gives its first
calibrated code within 6 us of the power-down release.

You use it as the subcircuit `donacyc` (`spice/donacyc.spice`), as the xschem symbol
`xschem/donacyc.sym`, or, in an SoC simulation, as the real-number model `donacyc_model`
(`rtl/model/`), which has the same pins without the supplies.

## Pins

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog blocks, 1.08 to 1.32 V |
| DVDD, DVSS | supply | logic, phase generator and switch drivers, at the AVDD voltage |
| VINP, VINN | analog input | differential input, full scale +-0.5 V, common mode AVDD/2 +- 50 mV |
| VREFP, VREFN | analog input | reference, VREFP - VREFN = 0.5 V, centred on AVDD/2 |
| VCALP, VCALN | analog input | calibration input, VREF/4 = 0.125 V differential, centred on AVDD/2 |
| CLK | input | 3 MHz, 50% duty |
| RESET_N | input | asynchronous reset, active low; its release starts a calibration |
| PD | input | power-down, sampled on the falling CLK edge |
| CAL | input | one-cycle request for a calibration, sampled on the falling CLK edge |
| CAL_AVG[2:0] | input | 2^n calibration rounds averaged, n = 0 to 4; 5 to 7 count as 4 |
| CODE[9:0] | output | calibrated code, offset binary, saturated at 0 and 1023 |
| VALID | output | one-cycle strobe with each code |
| READY | output | a committed calibration set exists |
| CAL_ERR | output | the last calibration did not commit, and the previous set is kept |

In the SPICE view the buses are one pin a bit (CAL_AVG2 to CAL_AVG0, CODE9 to CODE0), in the
order of the `.subckt` card.

## Operation

### Conversion

A conversion takes 12 cycles. In the first (the sample cycle) the bootstrapped switch tracks
VINP - VINN onto the hold capacitor Ch, and the sample is taken when the cycle ends at the next
rising CLK edge. The next 11 cycles make one decision each. CODE changes and VALID rises at the
rising edge 13 cycles after the start of the sample cycle, and VALID stays high for one cycle.
Conversions follow each other without a gap, so a new code comes every 12 cycles (4 us, 250 kS/s)
while READY is high, PD is low and no calibration is due.

The code is offset binary: 512 at zero input and 1024 codes per volt of differential input,
times the ratio of the input path's gain to the calibration path's (1023.47 codes/V in the
transistor runs at tt). Inputs beyond full scale give 0 or 1023.

### Calibration

A calibration runs after every RESET_N release and on every CAL request. It takes three passes of
14 cycles on VCAL for each round (VCAL, VCAL with the first decision forced to 1, and VCAL
crossed), repeats them 2^CAL_AVG times, and then finds alpha and beta in an iteration of two to
four rounds with the phases stopped. A set whose alpha lies outside 1.9 to 2.1 or whose beta lies
outside 0.9 to 1.1 is refused: CAL_ERR rises, and the previous set stays in use. Otherwise the set
is committed, CAL_ERR falls and READY rises. Three warm-up cycles follow before the next sample.

The time from the CAL request to the commit depends on CAL_AVG and on how many rounds the
iteration takes. The table gives it from the logic bench on the model
(`make logic-bench`, 2026-12-22, noise off, so every round of the passes gives the same decision
sums) and, for CAL_AVG 4, also with the model's noise at ss_hot.

| CAL_AVG | rounds of the passes | request to commit, noise off | with noise at ss_hot |
|---|---|---|---|
| 0 | 1 | 91 cycles, 30.3 us | |
| 1 | 2 | 133 cycles, 44.3 us | |
| 2 | 4 | 217 cycles, 72.3 us | |
| 3 | 8 | 385 cycles, 128.3 us | |
| 4 to 7 | 16 | 721 cycles, 240.3 us | 743 cycles, 247.7 us |

The first VALID comes 17 cycles (5.7 us) after the commit, after three warm-up cycles and one
conversion. After RESET_N the logic adds three cycles of reset synchronisation and three warm-up
cycles before pass 0.

Use CAL_AVG 4, the product default. One round leaves the committed alpha and beta scattered by
the sampled noise, 0.14% rms in alpha and 0.26% in beta over 20 noise seeds at ss_hot on the
model (`make model-spread`, 2026-12-22), and a beta error of 0.26% moves a full-scale code by
1.3 LSB. Sixteen rounds bring the spread to 0.039% and 0.075%.

Calibrate again after a reset, after a change of supply or reference, and after a large change
of temperature. In the transistor runs beta changed by 0.18% between -40 C and 125 C at the slow
corner (1.005050 at ss_cold against 1.003215 at ss_hot, the clean-clone CI run of b25674f), so
50 C moves a full-scale code by about 0.3 LSB.

### Power-down and wake

PD is sampled on the falling CLK edge. From the next cycle the phases stop, every switch to the
inputs opens and the bias generator and the OTA are off. A conversion that PD interrupts gives no
VALID. The committed set is kept in the logic through power-down, on DVDD, so keep DVDD up. Keep
CLK running as well: PD is sampled on its falling edge, and every bench runs the clock through
power-down.

After PD falls, the logic runs three warm-up cycles and then the sample cycle of the first
conversion, so the first VALID comes 17 cycles (5.67 us) after the release. The wake row of the
specification counts from the release to the first code within 1 LSB of the steady code of the
same input, after at least 10 us in power-down: 5.634 us at every corner in the clean-clone CI run
of b25674f, on transistors.

![wake sequence](img/wake.png)

A calibration that PD interrupts commits nothing. If a set was committed before, conversions
resume with it after the warm-up; otherwise the calibration runs again after the warm-up.

## Pin timing

The logic's timing comes from its routed layout through the stock OpenROAD flow
(`tclsh scripts/flow.tcl`, 2026-12-22, `doc/flow.rst`), at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners with a 5% derate and the clock uncertainty. Times are in ns at the CLK
pin. A negative hold means that the input may change before the edge.

| pin | CLK edge | figure | slow | fast |
|---|---|---|---|---|
| RESET_N (release) | rise | recovery / removal | 5.197 / -0.162 | 2.162 / -0.008 |
| RESET_N (release) | fall | recovery / removal | 2.245 / -0.359 | 1.000 / -0.089 |
| PD | fall | setup / hold | 2.682 / 0.374 | 1.078 / 0.218 |
| CAL | fall | setup / hold | 2.438 / 0.226 | 0.985 / 0.166 |
| CAL_AVG[2:0] | fall | setup / hold | 0.382 / 0.578 | 0.228 / 0.292 |
| CODE[9:0] | rise | clock to output, min / max | 1.266 / 1.487 | 0.514 / 0.603 |
| VALID | rise | clock to output, min / max | 1.248 / 1.418 | 0.509 / 0.582 |
| READY | rise | clock to output, min / max | 1.349 / 1.571 | 0.540 / 0.633 |
| CAL_ERR | rise | clock to output, min / max | 1.358 / 1.569 | 0.542 / 0.630 |

Drive PD, CAL and CAL_AVG from registers on the rising CLK edge, as the flow's constraints
assume: they then have half a cycle (167 ns) to reach the falling edge that samples them, and
read CODE, VALID, READY and CAL_ERR with registers on the next rising edge. The benches cover a
3 MHz clock with 50% duty and 1 ns edges only. The analog phases take their non-overlap and the
comparators' decision window from the half period, so keep the duty cycle at 50%.

## Supply, reference and input

| quantity | value | source |
|---|---|---|
| AVDD, DVDD | 1.08 to 1.32 V, equal | specification; every bench runs at its corner's supply |
| input full scale | +-0.5 V differential | VREFP - VREFN = 0.5 V |
| input common mode | AVDD/2 +- 50 mV | `make crossings` of 2026-12-22 (`doc/crossings.rst`) |
| input load | Ch, 0.5 pF per side drawn (550 fF with its wiring), behind the bootstrapped switch for the 333 ns sample cycle of each conversion | the model's MDAC block run at ss_hot, 2026-12-22 |
| VREF charge | up to 0.28 pC per side in each decision cycle (Cs of 557 fF moved by up to 0.5 V), 11 cycles a conversion | estimate from the capacitor values of the same run, not simulated |
| VCAL charge | up to 0.17 pC per side in each calibration sample cycle (Ch of 550 fF moved by up to 0.3 V), 3 x 2^CAL_AVG cycles a calibration | estimate from the capacitor values of the same run, not simulated |

The crossings ran the first hold with the input common mode 50 mV above and below mid-supply
(the sampling_cm bench at tt and ss_cold). With the common mode 50 mV low, the OTA's input common
mode moved by up to 66.1 mV at ss_cold, more than the design's 45 mV budget, and this stands open
in `signoff/pending`. Keep the common mode within +-50 mV of AVDD/2.

## Electrical characteristics

Each figure gives its source: transistors with the OTA and the capacitor pair extracted from
their layouts and the other cells from their schematics (extracted core), the real-number model
with its parameters from block runs at the same corner (model), or the routed logic (flow). The
corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V,
125 C). Minimum and maximum are over these corners.

Runs: CI is the clean-clone CI run of b25674f (2026-12-22), which ran every bench at every
corner on the circuit before the OTA's zero resistors went from 1.1 to 2.4 kohm and the Ch output
gate's PMOS from 16u to 20u. The settling row is from `signoff sim` and `signoff run
signoff/mdac_core.toml` runs of 2026-12-22 on this circuit, and the clean-clone CI run of this
commit runs every bench again. The model runs are `signoff sim` runs and make targets of
2026-12-22 on the circuit before that change, except the model bench's SNDR, which is on this
circuit; the flow is `tclsh scripts/flow.tcl` of 2026-12-22.

| parameter | condition | min | typ (tt) | max | unit | source, run |
|---|---|---|---|---|---|---|
| resolution | | | 10 | | bit | |
| conversion rate | CLK 3 MHz | | 250 | | kS/s | |
| gain | 8 DC levels, best-fit line | 1023.47 | 1023.47 | 1024.69 | codes/V | extracted core, CI |
| INL, 8 DC levels | calibrated, CAL_AVG 0 | 0.357 | 0.357 | 0.396 | LSB | extracted core, CI |
| INL, every code | 131072-point ramp, CAL_AVG 4, with noise | 0.24 | 0.31 | 0.32 | LSB | model, `make model-linearity` |
| DNL, every code | the same | 0.32 | 0.36 | 0.41 | LSB | model, the same |
| missing codes | the same | | 0 | | | model, the same |
| SNDR | -1 dBFS, 116.75 kHz, 16384 points, CAL_AVG 4 | 56.82 (ff_hot) | 57.84 | 58.65 (ss_cold) | dB | model, `make model-spectrum` |
| SNDR, model bench | -1 dBFS, 116.76 kHz, 4096 points, ss_hot only | 57.72 | | | dB | model, `signoff sim ... model --corner ss_hot` |
| SFDR | as SNDR, 16384 points | 80.1 | 80.1 | 81.5 | dB | model, `make model-spectrum` |
| ENOB | the same | 9.15 | 9.32 | 9.45 | bit | model, the same |
| input-referred noise | estimate from .noise and kT/C | 219 (ss_cold) | 278 | 342 (ff_hot) | uV rms | model block runs, the same |
| sine fit error | -1 dBFS tone, 8 samples | | 0.273 | | LSB | extracted core, CI (tt only) |
| alpha against the direct residue bench | | 0.0020 | 0.0020 | 0.0206 | % | extracted core, CI |
| alpha, 10 mismatch samples | tt | 0.0010 | | 0.0292 | % | extracted core, CI |
| OTA settling to 0.05% | 0.5 V step, flip-around | 39.8 | 50.6 | 66.9 | ns | extracted core, `signoff sim` and mdac_core runs of 2026-12-22 |
| wake | PD release to the first code within 1 LSB | 5.634 | 5.634 | 5.634 | us | extracted core, CI |
| analog active power | CLK 3 MHz, AVDD and DVDD of the core | | 0.430 | | mW | extracted core, CI (sine run, tt only) |
| logic power | CLK 3 MHz, activity of the logic bench | | 0.229 | | mW | flow, typical corner only |
| power-down current, AVDD | ff_hot, after 15 us | | | 1.67 | uA | extracted core, CI |
| power-down current, DVDD of the core | ff_hot, after 15 us | | | 1.18 | uA | extracted core, CI |
| logic leakage | typical corner | | 1.2 | | uW | flow |
| comparator offset | sigma of 30 mismatch samples, +Vref/4 and -Vref/4 | 6.62 | | 6.78 | mV | schematic, CI (tt only) |
| calibration time | CAL_AVG 0 to 4, noise off | 30.3 | | 240.3 | us | model, `make logic-bench` |
| model against transistors | 8 DC levels, largest code difference, CAL_AVG 0, model without noise | 0 | 1 | 1 | LSB | model and extracted core, clean-clone CI run of d416c6c |

The power-down current of DVDD counts the phase generator and the switch drivers. The logic's own
leakage at ff_hot is not given, because the kit has no Liberty view at that corner. The minimum and
maximum of INL and DNL are the smallest and largest of the four corners' largest magnitudes.

The noise of the model is an estimate: ngspice has no periodic noise analysis, so the OTA's share
comes from .noise of the OTA in hold and in flip-around with the switch resistances, and the
sampled kT/C terms from the capacitor values (`doc/model.rst`).

## Curves

![calibrated DC transfer and INL on the model](img/dc_transfer.png)

![spectrum at ss_hot on the model](img/spectrum.png)

![settling of the extracted OTA at ss_cold](img/settling.png)

![layout of the OTA](img/ota_layout.png) ![layout of the capacitor pair](img/mdac_cap_layout.png)

`scripts/plots.tcl` makes each plot from the run named in its title (`make plots`).

## Views

| view | file | use |
|---|---|---|
| SPICE subcircuit | `spice/donacyc.spice` and the netlists of `make netlists` | transistor simulation, with the logic through d_cosim (build it with `make rtl`) |
| xschem symbol | `xschem/donacyc.sym` | your schematics |
| real-number model | `rtl/model/donacyc_model.sv` with `rtl/model/donacyc_analog_model.sv` and the logic | SoC simulation in Icarus; needs `+model_params=FILE` (`doc/model.rst`) |
| testbench | `views/donacyc_tb.sp` | plain ngspice with the kit's models (`views/README.md`) |
| logic layout | `build/flow/` after `tclsh scripts/flow.tcl` | placement beside the core |
