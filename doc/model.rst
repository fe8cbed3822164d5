Real-number model
=================

The real-number model replaces the analog core by its equations and keeps the logic as it is.
``rtl/model/donacyc_analog_model.sv`` takes the logic's mode bits, CLK and PD, and the input,
reference and calibration voltages as reals, and drives the comparator outputs H and L with the
timing of the transistors. ``rtl/model/donacyc_model.sv`` joins it to ``donacyc_logic``, so the
model calibrates itself through the logic: alpha and beta are never inputs. It runs in Icarus
(``iverilog -g2012``) and takes about 20 s for a calibration with 16 rounds and 4096
conversions.

Every parameter comes from a short block run at the corner of the command bench that runs it,
so the model follows the circuit at every corner. The block runs are plain decks in
``benches/`` that ``scripts/model_params.tcl`` runs through ``scripts/spice_run.tcl``.

Equations
---------

A conversion starts with a sample cycle. At the rising edge that ends it, the first hold gives
back the input with the gain and offset of its own path, measured on the transistors:

::

   V_0 = g_in (VINP - VINN + n_Ch) + offset_in
   V_0 = g_cal (+-(VCALP - VCALN) + n_Ch) + offset_cal      (calibration passes)

In each decision cycle the comparators latch on the held value V_k at the falling edge, and H
and L follow 2 ns later, as the sub-ADC's outputs do:

::

   H = V_k > (VREFP - VREFN) / 4 + offset_high
   L = V_k > -(VREFP - VREFN) / 4 + offset_low
   D = +1 on H, 0 on L alone, -1 on neither; FVAL (0 or +1) when FORCE is set

Cs and Cf open with V_k plus their sampled noise n_hold, and the flip-around phase makes the
residue. The OTA's finite gain A is a function of its own output, so each residue is solved for:

::

   ideal   = (1 + Cs/Cf) (V_k + n_hold) - D (Cs/Cf) Vref
   V_(k+1) (1 + 1 / (A(V_(k+1)) f_flip)) = ideal,    f_flip = Cf / (Cs + Cf + Cp)

At the next rising edge Ch takes the residue with its noise n_flip, and the hold flips it around
the OTA with the hold's own feedback factor:

::

   V_h (1 + 1 / (A(V_h) f_hold)) = V_(k+1) + n_flip,   f_hold = Ch / (Ch + Cp)

A(V) is the OTA's large-signal gain, V over the input that gives V, interpolated between the
table points at 0.1 V steps of the differential output. V / A(V) grows with V, so each equation
has one root. A few fixed-point steps find it, and bisection where they do not converge. The
output saturates at the ends of the table, +-0.8 V.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the model's
noise is an estimate. Each sampling event adds a Gaussian number from ``$dist_normal`` with a
fixed seed:

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Event
     - Variance (differential)
     - Source
   * - input on Ch
     - 2kT / Ch
     - Ch from the MDAC block run
   * - Cs and Cf at the end of each hold
     - 2kT / (Cs + Cf) + ota_noise_hold^2
     - capacitors and .noise in hold
   * - Ch at the end of each flip-around
     - 2kT / Ch + ota_noise_flip^2
     - capacitor and .noise in flip-around

The OTA terms come from ``benches/model_noise.sp``, a .noise run of the bias generator, the
OTA, the MDAC and the sub-ADC with their switches held in each phase. Its output is what the
opening capacitors keep: the charge of the Cs and Cf top plates over Cs + Cf in hold, and the
voltage across Ch in flip-around. The OTA's share is the sum of the noise sources of its own
devices, and the switches' share is left to the kT/C terms. Each source is integrated from
1 kHz to 10 GHz, with one exception:

- Current noise into a node (gate and junction shot noise) is integrated from 1 MHz. The circuit
  integrates such a current for one phase on a capacitor that is reset every cycle, while .noise
  integrates it on a node with no DC path, which grows as 1/f^2 below 1 / (2 pi 160 ns). At
  ff_hot, where the gate leakage of the switches and of the OTA's input pair is largest, the
  hold's noise reads 260 uV with every source from 1 kHz and 211 uV with this rule (model
  spectrum run). Read from 100 Hz without the rule, it was 531 uV.

Flicker noise below 1 kHz is left out, and the flicker above it is injected as white noise of
the same power. The run shunts every node with 10 Gohm, as the stability bench does, because
its operating point did not converge at ss_cold without them. ngspice's shunts make no noise,
but below 1 kHz they start to load the summing nodes.

Note that ngspice's integrated total for each OSDI device is not the sum of its sources (a
switch showed 1.5 kV), so ``model_params::noise_listing`` adds the sources alone and checks them
against the integrated total of the listing. The parameters are refused if the poly resistors of
the OTA and the bias generator make no noise.

Referred to the input with a gain of 2 for each stage, a hold term counts 4/3 times and a
flip-around term 1/3 times its variance. The model bench prints each term.

Ports
-----

``donacyc_model`` has the pins of the ``donacyc`` subcircuit without the supplies, and the
same behaviour at its ports.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Function
   * - VINP, VINN
     - input real
     - Differential input (V), full scale +-0.5 V
   * - VREFP, VREFN
     - input real
     - Reference (V), VREFP - VREFN = 0.5 V
   * - VCALP, VCALN
     - input real
     - Calibration input (V), 0.125 V differential
   * - CLK, RESET_N, PD, CAL
     - input logic
     - As on the macro
   * - CAL_AVG[2:0]
     - input logic
     - As on the macro
   * - CODE[9:0], VALID, READY, CAL_ERR
     - output logic
     - As on the macro

The model needs ``+model_params=FILE`` on the simulator's command line, and compiles with
``MODEL_RTL`` of the Makefile (the logic and the two model files).

Parameters
----------

The parameter file holds one ``name value`` pair a line, and ``#`` starts a comment line. Every
name below must be given exactly once with a number. A missing, repeated, unknown or unreadable
entry stops the simulation with an error, and no parameter has a default.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Name
     - Meaning
     - Block run
   * - g_in, offset_in_mv
     - gain and offset (mV) from VIN to the first hold
     - ``benches/sampling_gain.sp``
   * - g_cal, offset_cal_mv
     - the same from VCAL, straight and crossed
     - ``benches/sampling_gain.sp``
   * - cap_ratio
     - Cs/Cf in the circuit, from the summing node's response to the references and to the
       outputs in flip-around
     - ``benches/model_mdac.sp``
   * - flip_feedback, hold_feedback
     - feedback factors, summing node over output with the switches and parasitics in place
     - ``benches/model_mdac.sp``
   * - ch_ff, cs_ff, cf_ff
     - capacitances (fF), from the current of each capacitor, mean of both halves
     - ``benches/model_mdac.sp``
   * - ota_gain_db_n800 to ota_gain_db_p800
     - large-signal OTA gain (dB) at -0.8 to +0.8 V differential output (ota_gain_db_0 is the
       small-signal gain)
     - ``benches/model_ota.sp``
   * - offset_high_mv, offset_low_mv
     - trip point of each comparator of the sub-ADC less +-Vref/4 (mV)
     - ``benches/model_comparator.sp``
   * - ota_noise_hold_uv, ota_noise_flip_uv
     - OTA noise on the opening capacitors of each phase (uV rms, differential)
     - ``benches/model_noise.sp``
   * - temperature_c
     - temperature of the corner (C), for kT/C
     - the corner
   * - noise, noise_seed
     - 1 injects the noise, 0 leaves it out; the seed of ``$dist_normal``
     - the caller

The OTA bench sweeps the open-loop OTA with its common-mode loops closed by ideal sources for DC,
as ``benches/ota_gain.sp`` does. That bench has a second DC state with VCMO in the top rail, so
VCMO is set near mid-supply for the first point and the parameters are refused when VCMO lies
more than 50 mV from mid-supply. The comparator bench instantiates the ``sub_adc`` subcircuit
and finds each trip point by bisection over the whole +-0.5 V range, 12 decisions each, so a
threshold far from its place is measured as such.

Running the model
-----------------

``scripts/model.tcl`` is the model bench. It runs as a command bench (``cell`` lists the OTA,
the capacitor pair, the comparator, the bias generator and the bootstrapped switch), so that
the block runs get the corner's models and the extracted OTA and capacitor pair. It runs the
block runs, writes ``model_params.txt`` with the noise on, compiles the model into its run
folder through the Makefile, calibrates with CAL_AVG 4 (16 rounds), converts a -1 dBFS tone of
1913 cycles in 4096 samples (116.76 kHz at 250 kS/s), and prints ``sndr_db`` from a
three-parameter sine fit. It also prints the parameters (``model_NAME``), the figures of the
block runs behind them (``block_NAME``), the committed set (``committed_alpha``,
``committed_beta``, ``calibration_rounds``), the noise budget referred to the input
(``noise_input_TERM_uv``) and the time of each run (``run_NAME_s``). It exits non-zero when a
block run fails or a figure is missing, when the calibration does not commit exactly once, or
when the record is short. A block run whose operating point came from ngspice's transient
fallback counts as failed, because that fallback can leave the bias generator or a latch in a
false state.

To run the model in a testbench of your own, write the parameter file from the block runs with
``model_params::collect`` and ``model_params::write`` (``noise`` 0 for a noiseless run), compile
``MODEL_RTL`` with your testbench, and give ``+model_params=FILE``.
``rtl/model/donacyc_model_bench.sv`` is an example. It calibrates from reset and records
``+samples=N`` conversions after the commit, with these settings:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Plusarg
     - Meaning
   * - ``+record=FILE``
     - Written with ``commit TIME ALPHA BETA ROUNDS``, ``calerr TIME`` and ``code TIME CODE``
       lines, times in ns. A code's time is that of the rising edge where its input was sampled.
   * - ``+cal_avg=N``
     - CAL_AVG of the calibration
   * - ``+stimulus=sine +amplitude=V +frequency=HZ``
     - Differential tone, its phase zero at the start of the record
   * - ``+stimulus=ramp +from=V +to=V``
     - Linear ramp over the record
   * - ``+stimulus=levels +levels=FILE``
     - One DC level a line, one line for each recorded conversion

``scripts/spice_run.tcl`` runs a plain bench deck inside a command bench. It writes
``NAME.sp`` in SIGNOFF_DIR from the deck: the title line, the header and the netlist of the
command bench, the kit's standard cells for the deck's own include, its other includes with
absolute paths and ``$ROOT`` replaced. The deck's ``.lib``, ``.temp`` and ``.param vdd`` lines
and its leaf netlists are dropped, and ``.param`` values can be overridden. It runs ngspice with
the kit's .spiceinit that signoff leaves three levels above the run folder, fails on a non-zero
exit or an error, abort or time-step line, and returns the ``name = value`` figures.

Records too long for CI
-----------------------

Two make targets run longer records at each corner of ``MODEL_CORNERS`` (tt, ss_hot, ss_cold and
ff_hot unless you give others), each through its own block runs, and write their results under
``build/model/``. A corner that fails is listed and the target fails at the end.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - Record
   * - ``make model-spectrum``
     - 16384 conversions of a -1 dBFS tone (7651 cycles, 116.75 kHz) after a calibration with
       CAL_AVG 4, noise on. SNDR, SFDR, THD (harmonics 2 to 5) and ENOB from the spectrum with
       no window, and SNDR from the sine fit, in ``build/model/spectrum.txt``.
   * - ``make model-linearity``
     - 131072 conversions of a ramp from -0.52 to +0.52 V, noise on. INL against the best-fit
       line through the transition levels and DNL of codes 1 to 1022 from the histogram, in
       ``build/model/linearity.txt``, with each code in ``build/model/linearity_CORNER.txt``.

Results
-------

The figures below come from ``signoff sim`` runs of 2026-12-22 through a configuration that adds
the model benches to a copy of ``signoff/donacyc.toml``, so that the block runs simulate the
OTA and the capacitor pair extracted and the other cells from their schematics. They are on the
circuit before the OTA's zero resistors went from 1.1 to 2.4 kohm and the Ch output gate's PMOS
from 16u to 20u. On this circuit the model bench at ss_hot (``signoff sim signoff/donacyc.toml
model --corner ss_hot``, 2026-12-22) gave 57.72 dB with alpha 1.997788 and beta 1.003016 committed
after two rounds, and an input-referred noise of 285 uV rms, 204 uV of it from the OTA. The model bench
ran at ss_hot with ``command = "tclsh scripts/model.tcl"``, and ``make model-spectrum`` and
``make model-linearity`` ran at the four corners.

.. list-table:: Model bench at ss_hot (4096 conversions, CAL_AVG 4, noise on)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - sndr_db (dB)
     - 57.50
     - at least 56 (stretch 58)
   * - committed_alpha, committed_beta
     - 1.997788, 1.002938
     -
   * - calibration_rounds
     - 2
     -
   * - run_bench_s (s), with the block runs
     - 145
     -

.. list-table:: Noise at ss_hot, referred to the input (uV rms)
   :header-rows: 1
   :widths: 60 40

   * - Term
     - uV
   * - input sampled on Ch (2kT/Ch)
     - 141.4
   * - Cs and Cf in every hold
     - 114.9
   * - Ch in every flip-around
     - 81.6
   * - OTA in every hold (148.5 uV on Cs and Cf)
     - 171.4
   * - OTA in every flip-around (226.6 uV on Ch)
     - 130.8
   * - total (kT/C 199.6, OTA 215.6)
     - 293.9

The quantization of 10 bits adds 282 uV, so noise and quantization alone would give 57.8 dB. The
OTA's noise in the hold phase is the largest term. Its flicker above 1 kHz is 66 uV of the
148.5 uV on Cs and Cf, and its gate and junction shot noise 58 uV.

.. list-table:: make model-spectrum, 16384 conversions
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - SNDR from the spectrum (dB)
     - 57.84
     - 57.59
     - 58.65
     - 56.82
   * - SNDR from the sine fit (dB)
     - 57.84
     - 57.59
     - 58.66
     - 56.83
   * - SFDR (dB)
     - 80.1
     - 81.3
     - 80.2
     - 81.5
   * - THD (dB)
     - -89.2
     - -80.4
     - -77.9
     - -80.9
   * - ENOB
     - 9.32
     - 9.27
     - 9.45
     - 9.15
   * - noise referred to the input (uV)
     - 278.0
     - 293.9
     - 218.7
     - 341.9
   * - committed alpha
     - 2.002921
     - 1.997788
     - 2.003690
     - 1.994251
   * - committed beta
     - 1.005080
     - 1.002938
     - 1.005102
     - 1.002693

.. list-table:: make model-linearity, 131072 conversions of a ramp, noise on
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - largest INL (LSB)
     - +0.31
     - -0.30
     - -0.24
     - -0.32
   * - largest DNL (LSB)
     - +0.36
     - -0.32
     - +0.36
     - -0.41
   * - smallest DNL (LSB)
     - -0.29
     - -0.32
     - -0.29
     - -0.41
   * - missing codes
     - 0
     - 0
     - 0
     - 0
   * - slope (codes/V)
     - 1023.83
     - 1023.86
     - 1024.18
     - 1023.92
   * - transition into code 512 (LSB from 0 V)
     - -0.50
     - -0.52
     - -0.52
     - -0.46

About 123 conversions fall in each code, so the histogram alone spreads the DNL by about
0.09 LSB rms. Averaged over 32 codes the INL stays within 0.14 LSB at every corner, so the
figures above are mostly that spread. The transition into code 512 lies half a code below 0 V,
as the logic's rounding puts it.
Tests
-----

``make test`` runs the model's tests with the others in ``tests/``. Each checks a known answer
and the inputs that must fail.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Cases
   * - ``test_spice_run.tcl``
     - Composition of a run deck, a parameter override, a divider's output at the header's
       supply, a deck with an unknown cell, a failed measure, no .spiceinit, no deck
   * - ``test_model_decks.tcl``
     - The block runs on stand-in cells (``tests/cases/model_fake_cells.spice``): trip points
       7.1 mV above both thresholds and 250.3 mV below them, the gain table of an OTA with
       vod = 2 tanh(500 vid), Cs and Cf of 600 and 500 fF, and the noise listings of ngspice
   * - ``test_model_params.tcl``
     - The split of a noise listing with repeated sources, device totals and shot noise from
       the second listing, a total that does not add up, listings of different sources, the
       parameter file
   * - ``test_model_rtl.tcl``
     - The analog model against numbers by hand (thresholds with their offsets, residues of
       D = +1 and of forced decisions, the hold, the noise sigmas and the spread of 2000
       samples), the calibration and the codes of a loop with known errors, g_in against g_cal,
       a list of levels, and parameter files that must stop the run
   * - ``test_model_measure.tcl``
     - SNDR of a tone with known noise and of an ideal quantizer, INL and DNL of moved
       transitions in both orders, a missing code, the spectrum's harmonics, the noise budget,
       and records that must fail

Limits
------

- The hold takes its error as 1 / (A f_hold). In the circuit the summing node keeps its charge
  from the flip-around phase, so the hold's error is nearer 1 / A, and the flip-around gains
  Cp / (A Cf) on the held input. The committed alpha of the model spectrum runs lies 0.007% to
  0.04% below that of the converter runs on transistors (README) at tt, ss_hot and ss_cold, and
  0.19% below at ff_hot, where the OTA's gain is lowest. The calibration takes either.
- The loop offset is not modelled. The OTA bench finds an input offset of about 1e-6 uV on the
  extracted OTA, and the mismatch of the circuit is not in the corner runs.
- The comparators take no noise and decide at once, and the DAC and the references settle fully.
- The OTA saturates at +-0.8 V differential, where its table ends.
