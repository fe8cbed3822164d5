# Donacyc

Donacyc is a 10-bit, 250 kS/s cyclic (algorithmic) ADC hard macro in IHP SG13G2 for an
industrial sensor interface. One 1.5-bit stage with a single capacitor pair is reused for every
bit, its loop gain alpha and reference gain beta are calibrated in the foreground by forced
decisions, and the macro powers down between bursts and wakes on a fixed schedule. It runs from
1.08 to 1.32 V over -40 to 125 C, with sg13_lv devices, cap_cmim capacitors and rppd resistors.

What is proven today, and how: every block row of the specification and of the project is met
at all four corners (tt, ss_hot, ss_cold, ff_hot) in the sign-off run that CI makes, with the
OTA and the capacitor pair extracted from their layouts and the other cells from their
schematics. The drawn core passes DRC and LVS and settles within the specification's 70 ns
extracted at every corner. The whole converter, run the same way, calibrates, converts its eight
DC levels and wakes within the specification's limits at all four corners, and converts the
sine at tt within its limit, in the runs that CI makes. CI also runs the calibration alone in
the ten mismatch samples: nine meet the alpha_error_mismatch row, and one stops with "timestep
too small" before its commit, so that row stays open. The real-number model, the logic bench
and the logic's routed flow are not built yet. Nothing is signed off: the sign-off ends SIGNOFF
OPEN, with every open item in `signoff/pending`.

```
                     +-------------------+        +--------------------------+
 VINP/VINN --[boot]--+ Ch (0.5 pF/side)  |        |  OTA: two-stage Miller,  |
 VCALP/VCALN --[TG]--+ Cs, Cf (0.5 pF)   +--------+  PMOS input, SC CMFB     +--+-- OUTP/OUTN
 VREFP/VREFN --DAC---+ MDAC switches     |        +--------------------------+  |
                     +---------^---------+                                       |
                               | switch controls                                 v
 CLK --> phase_gen --> p1 p2 p1e p2e LAT --> kit-cell drivers      sub_adc: two StrongARM
             ^  retiming latches                                   comparators at +-Vref/4
             |                                                      |  H, L
             +---- RUN, SAMPLE, WARM, FORCE ---- donacyc_logic <----+
 bias (rppd mirror, start-up, PD) --> VBP VBN VCMI VCMO     sequencer, calibration,
                                                            correction --> CODE, VALID, READY
```

## Results

Each figure names the run that made it and says whether it comes from the schematic or the
extracted layout; no figure comes from the model yet. The limits are the specification's, and
rows marked project are the project's own. The block figures are from the CI run of
2026-12-21 on a clone with the circuit and benches of this commit (`.ci/run` with no HOME, which
runs `signoff run signoff/donacyc.toml`), with the OTA and the capacitor pair extracted and the
other cells from their schematics. The drawn core's own settling row is from `signoff run
signoff/mdac_core.toml` in the same run.

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| settling, settle_ns (ns), extracted core | at most 70 | 43.3 | 49.7 | 57.3 | 37.9 | met |
| settling (mdac_core), settle_ns (ns), extracted core | at most 70 | 43.3 | 49.7 | 57.3 | 37.9 | met |
| stability, pm_deg (deg) | at least 60 | 89.5 | 89.1 | 83.4 | 91.3 | met |
| stability_cm, cm_pm_deg (deg) | at least 45 | 108.3 | 111.8 | 110.4 | 106.5 | met |
| stability_buffer, buffer_pm_deg (deg) | at least 60 | 75.6 | 83.7 | 86.6 | 81.3 | met |
| startup, ratio | at least 0.98 | 0.999997 | 0.999998 | 0.999949 | 0.999998 | met |
| pd_current, idd_ua (uA) | at most 5 at ff_hot | | | | 1.66 | met |
| logic_reset, unknown outputs | 0 | 0 (Icarus, no corner) | | | | met |
| offset_high, sigma of 30 samples (mV) | at most 10 (stretch) | 6.78 | | | | met (CI run of bf40e53) |
| offset_low, sigma of 30 samples (mV) | at most 10 (stretch) | 6.62 | | | | met (as above) |
| calswitch_error (project), error_uv (uV) | at most 50 | 0.027 | 3.82 | 1.33 | 0.92 | met |
| bootstrap_gate_stress (project), vgs_max_v (V) | at most 1.65 | 1.396 | 1.270 | 1.284 | 1.472 | met |
| bootstrap_drain_stress (project), vds_max_v (V) | at most 1.65 | 1.396 | 1.270 | 1.284 | 1.472 | met |
| warmup_current (project), current_error_pct (%) | at most 1 | 0.0009 | 0.0057 | 0.0073 | 0.0003 | met |
| warmup_vcmi / warmup_vcmo (project) (mV) | at most 1 | 0.040 / 0.053 | 0.262 / 0.377 | 0.202 / 0.302 | 0.009 / 0.020 | met |
| warmup_common_mode (project), cm_error_mv (mV) | at most 1 | 1e-6 | 6e-5 | 6e-4 | 6e-7 | met |
| phase_early_first (project), early_ns (ns) | at least 0.03 | 0.085 | 0.131 | 0.131 | 0.061 | met |
| phase_nonoverlap (project), gap_ns (ns) | at least 0.1 | 0.324 | 0.530 | 0.538 | 0.223 | met |
| phase_retime (project), retime_ns (ns) | at least 0.1 | 0.366 | 0.581 | 0.596 | 0.263 | met |
| decision_window (project), window_ns (ns) | at least 1.5 | 2.41 | 3.70 | 4.00 | 1.73 | met |
| decision_before_dac (project), dac_margin_ns (ns) | at least 0.5 | 1.86 | 2.81 | 3.12 | 1.32 | met |

The whole-converter rows are from the CI run of 2026-12-21 (`.ci/run` with no HOME, on a clone
with the circuit and benches of this commit), the OTA and the capacitor pair extracted, fifteen
runs side by side: the converter bench at every corner, the sine bench at tt and the
calibration-only bench in ten mismatch samples at tt.

| whole-converter row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| dc_transfer, inl_max_lsb (LSB) | at most 2 | 0.430 | 0.430 | 0.411 | 0.306 | met |
| alpha_error, alpha_error_pct (%) | at most 0.2 | 0.0065 | 0.0287 | 0.0442 | 0.0062 | met |
| wake, wake_us (us) | at most 6 | 5.634 | 5.634 | 5.634 | 5.634 | met |
| sine_tt, fit_error_lsb (LSB) | at most 2 | 0.384 | (tt only) | | | met |
| active_power, active_mw (mW) | at most 1.7 | 0.415 | (tt only) | | | met |
| alpha_error_mismatch, error_pct (%) | at most 0.2 in each of 10 samples | see below | | | | pending |

The calibrations committed alpha 2.003428 and beta 1.016208 at tt (the sine run committed the
same set), 1.999022 and 1.014168 at ss_hot, 2.004353 and 1.025927 at ss_cold, and 1.998033 and
1.009939 at ff_hot. At tt the eight levels (0.07, -0.475, 0.34, -0.205, 0.475, -0.07, 0.205 and
-0.34 V) gave 584, 22, 863, 300, 1002, 440, 724 and 161 on a best-fit line of
512.00 + 1032.05 codes/V; ss_hot gave the same codes, ss_cold 585, 17, 867, 298, 1007, 439, 726
and 157 (1042.91 codes/V) and ff_hot 584, 25, 861, 302, 999, 440, 722 and 163 (1025.57 codes/V).
At every corner the first code after 10 us of power-down and the wake schedule of 17 cycles was
already the code of the same level before the power-down. The sine run converted eight samples
of the -1 dBFS tone (608, 326, 781, 172, 908, 76, 969 and 54) and fitted an amplitude of 460.00
codes.

In the ten mismatch samples at tt the logic's alpha against the alpha measured on the held
residues was 0.0173, 0.0171, 0.0017, 0.0012, 0.0201, 0.0253, 0.0165, 0.0118 and 0.0133% in
samples 1 to 5 and 7 to 10, each within the row. Sample 6 stopped with "timestep too small" at
15.896 us, in the last cycle of its pass n, 0.37 ns into the ramp of the logic's outputs
(`doc/failures/converter_timestep.rst`), so it gave no figure and the row stays in
`signoff/pending`. Before the CMFB fix of `doc/failures/calibration_input_mismatch.rst` the same
samples missed the row by up to 4.93%, because the sample cycle let the OTA's output common mode
run away and passes 0 and 1 held different inputs; with the fix the INL at ss_cold and ff_hot
also fell, from 0.883 and 0.731 LSB.

The rows on the real-number model (sndr, sndr_stretch, model_agreement), the logic bench and the
logic's OpenROAD flow (flow_routing, flow_setup, flow_hold) are not built yet; `signoff/pending`
lists each open item with its reason.

### Drawn core

![OTA layout](doc/img/ota_layout.png) ![capacitor pair layout](doc/img/mdac_cap_layout.png)

The OTA (18,812 um2) and the capacitor pair (7,113 um2, areas from signoff's LVS) are drawn by
`layout/ota.tcl` and `layout/mdac_cap.tcl` in Magic. `signoff run signoff/mdac_core.toml` of
2026-12-21 ended SIGNOFF PASS: no DRC error in the kit's deck, LVS matched (54 devices in the
OTA, 16 in the pair), the planted missing via was caught by LVS, and the settling figures above
are from the extracted cells. Extraction adds 70.8 fF at each OTA output, 6.1 and 6.4 fF at the
OTA inputs and 30.9 fF at each capacitor top plate (718 fF of wiring in the OTA, 203 fF in the
pair). `signoff/donacyc.toml` simulates both cells extracted too. See `doc/layout.rst` for the
floor plans.

### Crossings

Each block's shortest bench ran once outside CI (`make crossings`) at the crossings of the
ranges: fast and hot at 1.08 V, slow and cold with the passives at bcs, fast and hot at 1.32 V
with the passives at wcs, and the input common mode 50 mV above and below mid-supply. The table
and its runs are in `doc/crossings.rst`; the benches that contain the changed CMFB gates
(sampling_cm, phase_gen, pd_current) ran again after that change. Every row of the blocks holds
there but two: at 1.32 V, 125 C with the passives at wcs the VCMO buffer stops regulating in
warm-up, so the stability bench stops, and at 1.08 V, -40 C with the passives at bcs the
pd_current bench stops with "timestep too small" in the supply ramp. Against the plan's
budgets, the OTA gain falls to 51 dB at the fast corners, the OTA input common mode moves by up
to 67.3 mV in the first hold when the input common mode is 50 mV off (budget 45 mV), and VCMI
reaches 0.369 V at 1.32 V (budget 0.35 V). Each of these stands in `signoff/pending`.

## Tools

The project needs the EDA tools of its machine: ngspice 45 with d_cosim and Icarus (ivlng),
xschem, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout, and tclsh 8.6 with
tcllib, all with the IHP SG13G2 kit under `PDK_ROOT`. It also needs `signoff`, the sign-off
command, which judges the benches against the specification's limits (`signoff help`). Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | Builds the netlists, the layouts and the logic, then calibrates the converter at tt and converts three DC levels, printing each event and code of the logic as it arrives. |
| `make check` | Builds everything, runs the tests of the measurements and the logic, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. This is the test command that CI runs. |

`make test` runs the tests alone, `make converter` runs every whole-converter bench in full
(hours), `make crossings` the block benches at the crossings, and `signoff sim
signoff/donacyc.toml BENCH --corner tt` runs one bench at one corner while you design.

## Ports

The macro is the subcircuit `donacyc` in `spice/donacyc.spice`, with the logic inside it through
d_cosim. Its pins are these, buses as one pin a bit (CAL_AVG2 to CAL_AVG0, CODE9 to CODE0).

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog blocks, 1.08 to 1.32 V |
| DVDD, DVSS | supply | logic, phase generator and switch drivers, at the AVDD voltage |
| VINP, VINN | input | differential input, full scale +-0.5 V, common mode AVDD/2 +- 50 mV |
| VREFP, VREFN | input | reference, VREFP - VREFN = 0.5 V, centred on AVDD/2 |
| VCALP, VCALN | input | calibration input, 0.125 V differential, centred on AVDD/2 |
| CLK | input | 3 MHz, 50% duty |
| RESET_N | input | asynchronous logic reset; its release starts a calibration |
| PD | input | power-down, synchronous to CLK |
| CAL | input | one-cycle request for a new calibration |
| CAL_AVG[2:0] | input | 2^n calibration rounds averaged, n = 0 to 4 |
| CODE[9:0] | output | calibrated code, offset binary |
| VALID | output | one-cycle strobe with each code |
| READY | output | a committed coefficient set exists |
| CAL_ERR | output | the last calibration did not commit, and the previous set is kept |

In a testbench of your own, drive CLK as the benches do: 1 ns edges through 50 ohm, from a
piecewise-linear wave with a corner at half the supply on each edge (`benches/converter.inc`).
The logic inside the macro sees CLK through an input bridge at half the supply, and d_cosim
cannot undo a time step that ngspice rejects after the logic has run to its end. With a plain
pulse, a run can stop with "timestep too small" at that crossing
(`doc/failures/converter_timestep.rst`).

## Design

The blocks are one file each. The leaf cells are xschem schematics in `xschem/` that `make`
netlists into `build/netlist/`; the levels above them are hand-written SPICE in `spice/`.

| block | file | content |
|---|---|---|
| bootstrapped input switch | `xschem/bootstrap_switch.sch` | one per input side, boost capacitor on cap_cmim |
| OTA | `xschem/ota.sch`, `layout/ota.tcl` | PMOS input pair, NMOS second stage, Miller capacitors with nulling rppd, switched-capacitor CMFB |
| capacitor pair | `xschem/mdac_cap.sch`, `layout/mdac_cap.tcl` | Cs and Cf of both halves, four 125 fF units each, common centroid with dummies |
| comparator | `xschem/comparator.sch` | StrongARM latch, SR latch, switched-capacitor threshold network |
| bias generator | `xschem/bias.sch` | rppd-degenerated mirror, start-up path, power-down, VCMI and VCMO |
| MDAC | `spice/mdac.spice` | Ch and every switch of the sample, hold and flip-around phases, DAC |
| sub-ADC | `spice/sub_adc.spice` | two comparators at +-Vref/4, decode with forcing |
| phase generator | `spice/phase_gen.spice` | p1, p2, p1e, p2e, the comparators' latch edge and the retiming latches, kit cells |
| core | `spice/adc_core.spice` | the blocks above with the kit-cell switch drivers |
| macro | `spice/donacyc.spice` | the core and the logic, with the pins of the port table |
| logic | `rtl/` | sequencer, calibration engine, correction, cosim wrapper (see `doc/logic.rst`) |

The logic launches its mode bits on the falling clock edge, and the phase generator retimes
them in latches that open only once p2 has fallen. Only p2e and p2 end a sample, so the routed
logic's delay never enters the sampling edge. The comparators latch about 0.4 ns after p1 falls,
and p2 rises after an RC delay, so the DAC closes on the new decision.

Calibration samples VCAL in three passes of 14 cycles: +VCAL with D_1 forced to 0, +VCAL with
D_1 forced to +1, and -VCAL with D_1 forced to 0. Each residue is converted with 12 decisions.
The logic then iterates alpha <- 2 * (Dres_0 - Dres_n) and beta <- Dres_0 - Dres_1 from
alpha = 2 and beta = 1, 14 cycles a round (Digital Calibration Techniques of Pipelined and
Algorithmic ADCs, sections 4.2 and 6.2.1, for the forced-decision method). A set is committed
only when the iteration has converged with alpha in 1.9 to 2.1 and beta in 0.9 to 1.1.

## Verification

Every bench is a plain ngspice deck in `benches/` that instantiates the cells by name and
takes its supply from `{vdd}`. The whole-converter benches (converter, sine, alpha) share
`benches/converter.inc`, which instantiates the `donacyc` macro, so the logic's outputs reach the
switches through the kit-cell phase generator and drivers and no ideal element drives an analog
block. Inputs, clocks and references come through 50 ohm with 1 ns edges. The benches place the
DC levels, PD and the end of each run on the time since the commit, because the logic's
schedule after a commit is fixed. The figures that need more than a measure are computed by the
Tcl scripts in `scripts/`, which `tests/` checks against signals with known answers.

The review of the plan and of the first cut, with the test that covers each fault, is
`doc/design_review.rst`. Each design failure met so far has a note in `doc/failures/`. The block
checks behind the project rows are described in `doc/block_checks.rst`.

## Simulation cost

The whole-converter deck holds 556 transistors (counted in the deck of the tt converter run
below, the extracted OTA's dummies included; 142 of them in the kit cells of the phase
generator and its retiming latches), 97 cap_cmim and 44 rppd. It runs at reltol 1e-4 with Gear
and xtrtol 7, with a largest time step of 2 ns; the logic's outputs come 12 ns after their
clock edge with 1 ns edges, and the bench clock's edges have a corner at half the supply;
`doc/failures/converter_simulation_cost.rst` and
`doc/failures/converter_timestep.rst` say why. The plan's budget was 300 CPU minutes for the
whole sign-off, 400 accepted time points in an active cycle and 30 in a gated one.

The figures below come from ngspice's `rusage` and `scripts/cost.tcl` in the CI run of
2026-12-21 named under Results (`.ci/run` on a clone with the circuit and benches of this
commit), where the fifteen whole-converter runs shared the eight cores eight at a time and a
Newton iteration took about 9 ms. CPU time is about the wall time of a run on a core of its own,
since each ngspice run has one thread.

| quantity | converter tt | converter ss_hot | converter ss_cold | converter ff_hot | sine tt | one calibration-only run | plan's budget |
|---|---|---|---|---|---|---|---|
| accepted points in an active cycle (median of the calibration passes) | 453 | 430 | 451 | 450 | 453 | 453 to 459 | 400 |
| accepted points in a gated cycle (median of the iteration) | 245 | 238 | 243 | 245 | 245 | 244 to 252 | 30 |
| gated cycles of the iteration | 112 | 126 | 140 | 112 | 112 | 98 to 140 | |
| accepted and rejected points | 110,423 and 23,539 | 109,210 and 22,357 | 116,578 and 24,495 | 110,078 and 23,820 | 94,731 and 20,465 | 45,691 to 56,184 accepted | |
| Newton iterations | 447,657 | 436,277 | 479,274 | 438,196 | 386,061 | 171,058 to 205,355 | |
| ms an accepted point | 36.1 | 35.3 | 36.4 | 35.3 | 36.3 | 29.3 to 37.3 | 10 |
| CPU time (minutes) | 66 | 64 | 71 | 65 | 57 | 23 to 30 (nine runs: 236) | |

The calibration-only figures are those of the nine mismatch samples that committed; sample 6
stopped after 16 minutes. The fifteen runs took about 575 CPU minutes, against the plan's 300
for the whole sign-off, and all of `.ci/run` took 92 minutes against the 60 asked of
`make check` (CI's limit is 120). A gated cycle costs at least 167 points from the largest step
of 2 ns alone. `make` (calibration and three levels at tt) took 30 minutes of CPU on
2026-12-21 (49 minutes of wall time beside fifteen other runs), against the 15 minutes asked of
it, with the circuit before the CMFB change and the bench clock before its corner; it printed
codes 202, 615 and 925 for -0.3, +0.1 and +0.4 V. Each of these targets stands in
`signoff/pending`.
