# Donacyc

Donacyc is a 10-bit, 250 kS/s cyclic (algorithmic) ADC hard macro in IHP SG13G2 for an
industrial sensor interface. One 1.5-bit stage with a single capacitor pair is reused for every
bit, its loop gain alpha and reference gain beta are calibrated in the foreground by forced
decisions, and the macro powers down between bursts and wakes on a fixed schedule. It runs from
1.08 to 1.32 V over -40 to 125 C, with sg13_lv devices, cap_cmim capacitors and rppd resistors.

What is proven today, and how: every block row of the specification and of the project is met
at all four corners (tt, ss_hot, ss_cold, ff_hot), with the OTA and the capacitor pair
extracted from their layouts and the other cells from their schematics. The drawn core passes
DRC and LVS and settles within the specification's 70 ns extracted at every corner. The whole
converter, run the same way, calibrates in two or three rounds, converts its eight DC levels and
wakes within the specification's limits at all four corners, converts the sine at tt within its
limit, and meets the alpha row in all ten mismatch samples. CI makes every one of these runs.
The real-number model, with its parameters from block runs at each corner, reaches 57.7 dB SNDR
at ss_hot and agrees with the transistors within one code in every converter run. The logic passes its
self-checking bench around the model and goes through the stock OpenROAD flow with no violation
and positive slack at the slow and fast corners. The four planted faults of the plan are caught.
The user guide with the electrical table, pin timing and curves is the datasheet
(`doc/datasheet.md`). Both sign-off configurations end SIGNOFF PASS in CI. What is still open
is the project's own: the stretch SNDR row, two design faults of the drawn OTA and five misses at
the crossings of the ranges, each in `signoff/pending`, which CI prints last.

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

Each figure names the run that made it and says whether it comes from the schematic, the
extracted layout or the model. The datasheet (`doc/datasheet.md`) gathers them as a user guide. The limits are the specification's, and
rows marked project are the project's own. The settling, stability and sampling gain figures are
from `signoff sim signoff/donacyc.toml BENCH --corner CORNER` runs of 2026-12-22 on the circuit of
this commit, one bench at one corner each, with the OTA and the capacitor pair extracted and the
other cells from their schematics. The drawn core's own settling row is from `signoff run
signoff/mdac_core.toml` of the same day. The other block figures are from such runs of 2026-12-21
on the circuit before the OTA's zero resistor and the Ch output gate changed; the clean-clone CI
run of this commit runs every bench again.

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| settling, settle_ns (ns), extracted core | at most 70 | 50.6 | 64.8 | 66.9 | 39.8 | met |
| settling (mdac_core), settle_ns (ns), extracted core | at most 70 | 50.6 | 64.8 | 66.9 | 39.8 | met |
| stability, pm_deg (deg) | at least 60 | 81.7 | 82.2 | 66.1 | 83.2 | met |
| stability_cm, cm_pm_deg (deg) | at least 45 | 113.9 | 117.2 | 115.8 | 111.0 | met |
| stability_buffer, buffer_pm_deg (deg) | at least 60 | 75.3 | 83.3 | 86.0 | 81.5 | met |
| startup, ratio | at least 0.98 | 0.999998 | 0.999999 | 0.999963 | 0.999998 | met |
| pd_current, idd_ua (uA) | at most 5 at ff_hot | | | | 1.67 | met |
| logic_reset, unknown outputs | 0 | 0 (Icarus, no corner) | | | | met |
| offset_high, sigma of 30 samples (mV) | at most 10 (stretch) | 6.78 | | | | met |
| offset_low, sigma of 30 samples (mV) | at most 10 (stretch) | 6.62 | | | | met |
| calswitch_error (project), error_uv (uV) | at most 50 | 0.021 | 1.61 | 0.83 | 0.40 | met |
| bootstrap_gate_stress (project), vgs_max_v (V) | at most 1.65 | 1.396 | 1.270 | 1.284 | 1.472 | met |
| bootstrap_drain_stress (project), vds_max_v (V) | at most 1.65 | 1.396 | 1.270 | 1.284 | 1.472 | met |
| warmup_current (project), current_error_pct (%) | at most 1 | 0.0003 | 0.0002 | 0.0076 | 4e-5 | met |
| warmup_vcmi / warmup_vcmo (project) (mV) | at most 1 | 0.003 / 0.002 | 0.013 / 0.015 | 0.037 / 0.050 | 0.001 / 0.001 | met |
| warmup_common_mode (project), cm_error_mv (mV) | at most 1 | 1e-7 | 8e-7 | 3e-5 | 1e-7 | met |
| phase_early_first (project), early_ns (ns) | at least 0.03 | 0.085 | 0.131 | 0.131 | 0.061 | met |
| phase_nonoverlap (project), gap_ns (ns) | at least 0.1 | 0.324 | 0.530 | 0.536 | 0.222 | met |
| phase_retime (project), retime_ns (ns) | at least 0.1 | 0.365 | 0.581 | 0.596 | 0.263 | met |
| phase_sample_edge (project), sample_edge_ns (ns) | at least 0.1 | 0.610 | 0.969 | 0.990 | 0.447 | met |
| decision_window (project), window_ns (ns) | at least 1.5 | 2.41 | 3.70 | 4.01 | 1.73 | met |
| decision_before_dac (project), dac_margin_ns (ns) | at least 0.5 | 1.86 | 2.81 | 3.12 | 1.32 | met |
| sampling_gain_mismatch (project), gain_mismatch_pct (%) | at most 0.05 | 0.0018 | 0.0017 | 0.0201 | 0.0068 | met |

The sampling gain bench also prints, for the model, the gain and offset of the first hold from
VIN and from VCAL. Both operating points come from ngspice's transient fallback, so the settling
and bootstrap benches print the drift before their records start: at most 1.3 uV of output over
the 50 ns before the settling step, and at most 1.44 uV of the boost capacitor's charge over the
last microsecond before the switch wakes.

| corner | g_in | offset_in (mV) | g_cal | offset_cal (mV) |
|---|---|---|---|---|
| tt | 0.999400 | 0.0003 | 0.999382 | -0.0008 |
| ss_hot | 0.998645 | 0.0227 | 0.998662 | 0.0233 |
| ss_cold | 0.999688 | 0.0174 | 0.999487 | 0.0047 |
| ff_hot | 0.997790 | -0.0309 | 0.997722 | -0.0372 |

The whole-converter rows are from `signoff sim` runs of 2026-12-21 on the circuit before the
OTA's zero resistor and the Ch output gate changed, the OTA and the capacitor pair extracted: the
converter bench at every corner and the sine bench at tt, five runs side by side, then the
calibration-only bench in its ten mismatch samples at tt, eight at a time. The clean-clone CI run
of this commit runs them again on this circuit.

| whole-converter row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| dc_transfer, inl_max_lsb (LSB) | at most 2 | 0.357 | 0.357 | 0.357 | 0.396 | met |
| alpha_error, alpha_error_pct (%) | at most 0.2 | 0.0020 | 0.0064 | 0.0206 | 0.0056 | met |
| wake, wake_us (us) | at most 6 | 5.634 | 5.634 | 5.634 | 5.634 | met |
| sine_tt, fit_error_lsb (LSB) | at most 2 | 0.273 | (tt only) | | | met |
| active_power, active_mw (mW) | at most 1.7 | 0.430 | (tt only) | | | met |
| alpha_error_mismatch, error_pct (%) | at most 0.2 in each of 10 samples | 0.0010 to 0.0292 | (tt only) | | | met |

Every calibration committed after two rounds of the iteration, 29.05 us after the start of the
run, with alpha 2.003364 and beta 1.005061 at tt (the sine run committed the same set),
1.998538 and 1.003215 at ss_hot, 2.003839 and 1.005050 at ss_cold, and 1.998039 and 1.004458
at ff_hot. The eight levels (0.07, -0.475, 0.34, -0.205, 0.475, -0.07, 0.205 and -0.34 V) gave
584, 26, 860, 302, 998, 440, 722 and 164 at tt, ss_hot and ss_cold, on a best-fit line of
512.00 + 1023.47 codes/V, and 584, 25, 860, 302, 999, 440, 722 and 164 at ff_hot
(1024.69 codes/V). Before the sample ended on p2e alone (`doc/failures/sampling_race.rst`) the
CI run of bc2d0cd gave a slope of 1032.05 codes/V at tt and ss_hot, 1042.91 at ss_cold and
1025.57 at ff_hot. At every corner the first code after 10 us of power-down and the wake schedule of 17 cycles was already
the code of the same level before the power-down. The sine run converted eight samples of the
-1 dBFS tone (276, 663, 453, 477, 640, 297, 805 and 153) and fitted an amplitude of 456.01
codes.

In the ten mismatch samples at tt the logic's alpha against the alpha measured on the held
residues was 0.0053, 0.0278, 0.0102, 0.0085, 0.0069, 0.0010, 0.0292, 0.0166, 0.0011 and
0.0199% in samples 1 to 10. Samples 1 and 8 took three rounds, the others two.

### Model, logic bench and flow

The real-number model (`doc/model.rst`) takes its parameters from five block runs at the corner
of the bench that runs it: the first hold of each input path, the capacitor ratio and feedback
factors, the OTA's gain against output swing, the trip points of the sub-ADC's comparators and
the OTA's noise from .noise (an estimate, since ngspice has no periodic noise analysis). It
calibrates itself through the logic. The model bench runs at ss_hot with CAL_AVG 4 and a
4096-point tone; the converter bench runs the model without noise over the same eight levels as
the transistors, after its own block runs.

| row | limit | figure | run | status |
|---|---|---|---|---|
| sndr, model.sndr_db (dB) | at least 56 at ss_hot | 57.72 | `signoff sim ... model --corner ss_hot`, 2026-12-22, model, circuit of this commit | met |
| sndr_stretch (dB) | at least 58 at ss_hot (stretch) | 57.72 | the same run | missed, pending |
| model_agreement, converter.model_agreement_lsb (LSB) | at most 1 at every corner | 1, 0, 0 and 1 at tt, ss_hot, ss_cold and ff_hot | clean-clone CI run of d416c6c, model and extracted core, circuit before the zero resistor and the Ch output gate changed | met |
| logic_bench, logic.failures | 0 | 0 of 584 checks | `make logic-bench`, 2026-12-22, Icarus | met |
| flow_routing, flow.route_violations | 0 | 0 | `tclsh scripts/flow.tcl`, 2026-12-22 | met |
| flow_setup, flow.setup_slack_ns (ns) | at least 0 | 63.04 (slow), 65.20 (fast) | the same run | met |
| flow_hold, flow.hold_slack_ns (ns) | at least 0 | 0.310 (slow), 0.100 (fast) | the same run | met |

The model's input-referred noise at ss_hot is 285 uV rms, 204 uV of it from the OTA (model bench
of 2026-12-22 on this circuit), against the plan's budget of 250 uV, which is why the stretch row
is missed. `make model-spectrum` and `make model-linearity` ran the long records at every corner
on 2026-12-22, on the circuit before the zero resistor and the Ch output gate changed: SNDR 57.84,
57.59, 58.65 and 56.82 dB at tt, ss_hot, ss_cold and ff_hot over 16384 points, and INL within
0.32 LSB and DNL within 0.41 LSB over every code from a 131072-point ramp, with no missing code.

The logic bench (`tests/logic/donacyc_logic_bench_tb.sv`) drives the model through every row of
the interlock table, saturation at both ends, CAL_AVG 0 to 7 and a sweep of the loop gain and
comparator offsets of +-100 mV, and checks every code against the model's input within 1 LSB
(2.5 LSB with noise). The logic's routed flow is described in `doc/flow.rst`. The two new planted
faults, a +Vref/4 threshold network with its references swapped and a weight update that loses
its factor of 2, are caught by the sndr row (23.06 dB) and the logic bench (499 failures) in the clean-clone CI
run of d416c6c, beside the start-up fault (caught by startup at ss_cold) and the missing via of the
drawn core (caught by LVS).

The clean-clone CI run of d416c6c (`env -u HOME CI=true bash .ci/run`, 2026-12-22) printed every
figure of this section again, to the last digit where the run is the same: sndr 57.50 dB, the
logic bench with no failure, route_violations 0, setup slack 63.04 ns and hold slack 0.0996 ns.
Both `signoff run`s ended SIGNOFF PASS, with all 33 spec items of `signoff/donacyc.toml` met.
At tt the model and the transistors differ by one code at +-0.475 V (25 against 26 and 999
against 998), where both lie near a rounding edge, and agree on the other six levels.

### Drawn core

![OTA layout](doc/img/ota_layout.png) ![capacitor pair layout](doc/img/mdac_cap_layout.png)

The OTA (18,812 um2) and the capacitor pair (7,113 um2, areas from signoff's LVS) are drawn by
`layout/ota.tcl` and `layout/mdac_cap.tcl` in Magic. `signoff run signoff/mdac_core.toml` of
2026-12-22 on this circuit ended SIGNOFF PASS: no DRC error in the kit's deck, LVS matched, the
planted missing via was caught by LVS, and the settling figures above are from the extracted
cells, with 720 fF of wiring in the OTA and 203 fF in the pair. In the CI run of de8fe68, before
the zero resistors were lengthened, LVS matched 54 devices in the OTA and 16 in the pair, and
extraction added 70.8 fF at each OTA output, 6.1 and 6.4 fF at the OTA inputs and 30.9 fF at each
capacitor top plate. `signoff/donacyc.toml` simulates both cells extracted too. See `doc/layout.rst` for the
floor plans.

### Crossings

Each block's shortest bench ran once outside CI (`make crossings`, 2026-12-22, on the circuit of
this commit) at the crossings of the ranges: fast and hot at 1.08 V, slow and cold with the
passives at bcs, fast and hot at 1.32 V with the passives at wcs, and the input common mode 50 mV
above and below mid-supply. The table and its runs are in `doc/crossings.rst`. Every row of the
blocks holds there but two: at 1.32 V, 125 C with the passives at wcs the VCMO buffer stops
regulating in warm-up, so the stability bench stops, and at 1.08 V, -40 C with the passives at
bcs the OTA's hold loop has 59.2 degrees of phase margin against the stability row's 60. Against
the plan's budgets, the OTA gain falls to 51 dB at the fast corners, the OTA input common mode moves by up to 66.1 mV in the first
hold when the input common mode is 50 mV low (budget 45 mV), and VCMI reaches 0.371 V at 1.32 V
(budget 0.35 V). Each of these stands in `signoff/pending`.

## Tools

The project needs the EDA tools of its machine: ngspice 45 with d_cosim and Icarus (ivlng),
xschem, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout, OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, gnuplot for the datasheet's plots, and tclsh 8.6 with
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
(about an hour on eight cores), `make crossings` the block benches at the crossings, and `signoff sim
signoff/donacyc.toml BENCH --corner tt` runs one bench at one corner while you design. The other
targets outside CI are these.

| target | what it does |
|---|---|
| `make logic-bench` | the logic's reset test and its bench around the model, in Icarus |
| `make model-spectrum`, `make model-linearity` | the model's 16384-point spectrum and its INL and DNL over every code from a slow ramp, at every corner (`MODEL_CORNERS`), results in `build/model/` |
| `make model-spread` | the spread of the committed alpha and beta over 20 noise seeds at ss_hot, with one round and with 16 |
| `make plots` | the datasheet's plots in `doc/img/`, each from a named run |
| `make testbench` | the user testbench of `views/README.md` in plain ngspice |
| `tclsh scripts/flow.tcl` | the logic through the stock OpenROAD flow, with its timing and power (`doc/flow.rst`) |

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
Pass 0 minus pass 1 is exactly beta and pass 0 minus pass n is alpha / 2 (Digital Calibration
Techniques of Pipelined and Algorithmic ADCs, sections 4.2 and 6.2.1, for the forced-decision
method), so the logic solves Pb(r) = 1 for r = 1/alpha, where Pb is the polynomial of the pass
0 minus pass 1 decision sums. It takes Newton steps from r = 1/2 with the exact slope, 16 cycles
a round, and stops when a step moves r by less than 2^-17; the circuit's loops take two or three
rounds. It then keeps r and w_1 = beta * r, and commits them only with alpha in 1.9 to 2.1 and
beta in 0.9 to 1.1 (`doc/logic.rst`).

## Verification

Every bench is a plain ngspice deck in `benches/` that instantiates the cells by name and
takes its supply from `{vdd}`. The whole-converter benches (converter, sine, alpha) share
`benches/converter.inc`, which instantiates the `donacyc` macro, so the logic's outputs reach the
switches through kit buffers, the kit-cell phase generator and drivers, and no ideal element
drives an analog block. Inputs, clocks and references come through 50 ohm with 1 ns edges. The benches place the
DC levels, PD and the end of each run on the time since the commit, because the logic's
schedule after a commit is fixed. The figures that need more than a measure are computed by the
Tcl scripts in `scripts/`, which `tests/` checks against signals with known answers.

Three benches are commands rather than decks. The model bench and the converter bench list the
leaf cells in `cell` and run plain decks through `scripts/spice_run.tcl`, which composes each
run deck from signoff's header and netlist of the corner, so the block runs see the same
extracted cells as the transistor run. The converter bench makes the model's block runs first
(about three minutes), then the whole converter, then the model over the transistors' eight
levels. The logic bench and the flow run once, with no corner.

The reviews of the plan, of the first cut, of the closed corners and of the calibration
iteration, with the test that covers each fault, are in `doc/design_review.rst`. Each design
failure met so far has a note in `doc/failures/`. The block checks behind the project rows are
described in `doc/block_checks.rst`.

## Simulation cost

The whole-converter deck holds 636 transistors (counted in the deck of the tt converter run
below, the extracted OTA's dummies included; 142 of them in the kit cells of the phase
generator and its retiming latches, and 80 in the kit buffers that drive the logic's outputs),
97 cap_cmim and 44 rppd. It runs at reltol 1e-4 with Gear and xtrtol 7, with a largest time
step of 5 ns; the logic's outputs come 12 ns after their clock edge through kit buffers, and
the bench clock's edges have a corner at half the supply
(`doc/failures/converter_simulation_cost.rst`, `doc/failures/converter_timestep.rst`). Against
runs with a 2 ns step, the 5 ns step moved the held residues of the three calibration passes by
at most 0.0007 LSB referred to the first residue at every corner (runs by hand to the end of
pass n from `signoff sim` run folders, nominal models, 2026-12-21).

The figures below come from ngspice's `rusage` and `scripts/cost.tcl` in the clean-clone CI run
of de8fe68, where every whole-converter run shared the eight cores with others and a Newton
iteration took 3.7 to 4.9 ms. CPU time is about the wall time of a run on a core of its own,
since each ngspice run has one thread. Gated cycles are counted from the end of pass n to the
commit.

| quantity | converter tt | converter ss_hot | converter ss_cold | converter ff_hot | sine tt | one calibration-only run | plan's budget |
|---|---|---|---|---|---|---|---|
| accepted points in an active cycle (median of the calibration passes) | 354 | 345 | 349 | 359 | 355 | 367 to 375 | 400 |
| accepted points in a gated cycle (median of the iteration) | 150 | 142 | 144 | 151 | 150 | 148 to 151 | 30 |
| rounds and gated cycles of the iteration | 2, 38 | 2, 38 | 2, 38 | 2, 38 | 2, 38 | 2, 38 (3, 54 in samples 1 and 8) | |
| accepted and rejected points | 71,463 and 21,787 | 67,751 and 20,164 | 71,280 and 21,899 | 71,303 and 22,164 | 60,201 and 18,656 | 23,070 to 25,541 accepted | |
| Newton iterations | 349,249 | 330,776 | 358,883 | 349,955 | 296,702 | 108,477 to 118,803 | |
| ms an accepted point | 20.9 | 21.1 | 20.9 | 20.4 | 21.7 | 17.1 to 23.1 | 10 |
| CPU time (minutes) | 24.9 | 23.9 | 24.8 | 24.2 | 21.8 | 6.9 to 8.9 (ten runs: 79.8) | |

The cost targets are met. Each converter run took at most 24.9 minutes (the target is 30 with
eight runs side by side). The fifteen whole-converter runs took 199 CPU minutes, against 575
with the 2 ns step and the fixed-point iteration; the two `signoff run`s took 34.3 minutes of
wall time on eight cores, so the whole sign-off took at most 274 CPU minutes (the target is
300). All of `.ci/run` took 36.5 minutes (the target for `make check` is 60, and CI's limit is
120). `make` (calibration and three levels at tt) took 10.4 minutes of wall time on 2026-12-21,
beside one other run, and printed codes 205, 614 and 922 for -0.3, +0.1 and +0.4 V (the target
is 15). A gated cycle still costs about five times the plan's 30 points, most of them at the
clock edges of the phase generator's input and the logic's bridges.

Since the converter bench became a command, each converter run first makes the model's five
block runs, which took 158 to 170 s a corner in the clean-clone CI run of d416c6c. The
transistor runs there took the same time points and Newton iterations as in the table above
(71,463 accepted points and 349,249 iterations at tt) in 22.3 to 24.3 minutes of CPU. The model
bench took 180 s, the flow 11.1 minutes on two threads, and all of `.ci/run` 48.4 minutes.
