Crossing corners
================

The sign-off corners pair the slow process with the low supply and the fast process with the
high supply, and they put the resistor, capacitor and bipolar corners on the side that suits the
transistors. The specification's ranges (1.08 to 1.32 V, -40 to 125 C, and an input common mode
of AVDD/2 +- 50 mV) allow other combinations. Each block's shortest bench is run once at the
crossings below, outside CI, and the figures are kept in this document. Every figure is from the
schematic, with the kit's models at the corner named.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - Process
     - AVDD (V)
     - Temperature (C)
     - res, cap, hbt
     - Input common mode
   * - ff_low
     - ff
     - 1.08
     - 125
     - typ
     - AVDD/2
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - AVDD/2
   * - ff_hot_wcs
     - ff
     - 1.32
     - 125
     - wcs
     - AVDD/2
   * - tt_cm_high, tt_cm_low
     - tt
     - 1.2
     - 27
     - typ
     - AVDD/2 + 50 mV, AVDD/2 - 50 mV
   * - ss_cold_cm_high, ss_cold_cm_low
     - ss
     - 1.08
     - -40
     - wcs
     - AVDD/2 + 50 mV, AVDD/2 - 50 mV

The sign-off corners ss_cold and ff_hot take the passives at wcs and bcs. ss_cold_bcs and
ff_hot_wcs swap them, so the passives work against the transistors. No block bench drives the
input common mode except ``sampling_cm``, so the four common-mode corners serve that bench alone.
It also runs at tt and ss_cold, where the common mode is at AVDD/2, for reference.

Running the crossings
---------------------

``make crossings`` runs every bench at every crossing, one simulation at a time, and prints a
summary at the end. It takes about 25 minutes. It reads ``benches/crossings.toml``, a configuration
for ``signoff sim`` that CI never reads. The configuration includes the specification's limits,
so every row of the specification is judged at the crossings too. The rows that the project
adds in ``signoff/donacyc.toml`` (calibration switch, switch stress, warm-up, phase timing) are
not repeated there, and the tables below compare those figures with the project's limits.

Each run leaves its output in ``build/crossings/BENCH.CORNER.log`` and its folder in
``build/signoff/donacyc_crossings.BENCH.CORNER``, and ``build/crossings/summary.txt`` lists
every run. The target keeps going after a failed run and fails at the end. To repeat one run,
use the same command as the target::

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/donacyc_crossings.BENCH.CORNER

First hold with the input common mode off mid-supply
----------------------------------------------------

``benches/sampling_cm.sp`` samples a DC differential input of 0.4 V through the bootstrapped
switches onto Ch and reads the first hold. It instantiates the analog core with its phase
generator and kit-cell drivers, and the mode bits come from 50 ohm sources as the logic launches
them. Three warm-up cycles and one sample cycle are followed by the first decision cycle, whose
p1 holds Ch around the OTA. The input common mode is AVDD/2 plus the parameter
``input_cm_offset``, which the common-mode corners set to +50 mV or -50 mV (0 elsewhere). The
hold is read 2 ns before CLK falls. The log also gives the OTA input common mode 20 ns into the
hold.

.. list-table:: sampling_cm figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_mv
     - held differential output less the differential input at the pins
   * - cm_shift_mv
     - OTA input common mode less VCMI
   * - output_cm_mv
     - OTA output common mode less VCMO
   * - input_cm_v
     - OTA input common mode
   * - vcmi_v
     - VCMI

The budgets of the Donacyc architecture (section Budgets) put VCMI at 0.30 to 0.35 V, and
allow the first hold to shift the OTA input common mode by up to 45 mV when the input common
mode is 50 mV off.

The run on this circuit
-----------------------

``make crossings`` ran on 2026-12-22 from 23:39 UTC, on the circuit of this commit: the OTA's zero
resistors at 2.4 kohm and the Ch output gate at 8u/20u. It was stopped in its settling runs at
00:12 UTC on 2026-12-23, and the settling and stability benches then ran at the three crossings
side by side with the command that the target uses. Every run went through but the stability
bench at ff_hot_wcs, which still stops because the VCMO buffer does not regulate in warm-up
there (VCMO 0.637 V against 0.660 V in the startup run). Bold figures miss the limit or budget.

The hold loop misses the stability row at ss_cold_bcs: 59.2 degrees on the schematic OTA, with
its crossing at 41.3 MHz (32.3 MHz at ss_cold, extracted). There the passives at bcs make the
zero resistors and the capacitors smaller than at ss_cold. A scratch copy of that run with the
circuit before (1.1 kohm zero resistors, Ch output gate 8u/16u) gave 44.1 degrees.

.. list-table:: Block benches at the crossings, circuit of this commit
   :header-rows: 1
   :widths: 16 18 22 10 10 10

   * - Bench
     - Figure
     - Limit
     - ff_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - startup
     - ratio
     - at least 0.98 (row startup)
     - 1.000
     - 1.000
     - 0.99998
   * - startup
     - VCMI in warm-up (V)
     - 0.30 to 0.35 (budget)
     - 0.304
     - 0.303
     - **0.371**
   * - pd_current
     - idd_ua (uA)
     - at most 5 at the fast corner and 125 C (row pd_current)
     - 1.51
     - 0.00044
     - 1.65
   * - comparator_delay
     - delay_ns at 1 mV (ns)
     - at most 10 at ss_cold (budget)
     - 0.75
     - 1.10
     - 0.54
   * - bootstrap_track
     - vgs_max_v and vds_max_v (V)
     - at most 1.65 (project rows bootstrap_gate_stress and bootstrap_drain_stress)
     - 1.21
     - 1.28
     - 1.47
   * - ota_gain
     - gain_swing_db at +-0.25 V per side (dB)
     - at least 66 (budget)
     - **51.0**
     - 69.5
     - **54.2**
   * - phase_gen
     - early_ns, gap_ns, retime_ns (ns)
     - at least 0.03, 0.1 and 0.1 (project rows)
     - 0.088, 0.34, 0.37
     - 0.131, 0.54, 0.60
     - 0.061, 0.22, 0.26
   * - phase_gen
     - window_ns, dac_margin_ns (ns)
     - at least 1.5 and 0.5 (project rows)
     - 2.35, 1.79
     - 3.32, 2.43
     - 2.26, 1.85
   * - phase_gen
     - sample_edge_ns (ns)
     - at least 0.1 (project row phase_sample_edge)
     - 0.647
     - 1.038
     - 0.468
   * - calswitch
     - error_uv (uV)
     - at most 50 (project row calswitch_error)
     - 0.66
     - 0.53
     - 0.44
   * - warmup
     - current, VCMI and VCMO errors
     - at most 1%, 1 mV and 1 mV (project rows)
     - 0.0001%, 0.001, 0.0005 mV
     - 0.0005%, 0.002, 0.002 mV
     - 0.0018%, 0.061, 0.032 mV
   * - settling
     - settle_ns (ns)
     - at most 70 (row settling)
     - 53.6
     - 44.8
     - 58.2
   * - stability
     - pm_deg, cm_pm_deg, buffer_pm_deg (deg)
     - at least 60, 45 and 60 (rows)
     - 87.6, 120.3, 79.8
     - **59.2**, 122.5, 86.6
     - **stopped** (92.9 and 119.0 printed, the buffer's warm-up loop never crosses)

.. list-table:: sampling_cm, circuit of this commit
   :header-rows: 1

   * - Corner
     - error_mv
     - cm_shift_mv
     - output_cm_mv
     - vcmi_v
   * - tt
     - -0.25
     - 3.4
     - -3.2
     - 0.336
   * - tt_cm_high
     - -0.28
     - -39.2
     - -0.3
     - 0.336
   * - tt_cm_low
     - -0.24
     - **47.2**
     - -4.9
     - 0.336
   * - ss_cold
     - -0.16
     - 20.2
     - 19.9
     - 0.303
   * - ss_cold_cm_high
     - -0.17
     - -25.5
     - 20.0
     - 0.303
   * - ss_cold_cm_low
     - -0.16
     - **66.1**
     - 20.0
     - 0.303
   * - ff_low
     - -1.12
     - 1.4
     - -5.5
     - 0.304
   * - ss_cold_bcs
     - -0.19
     - 30.3
     - 28.4
     - 0.303
   * - ff_hot_wcs
     - -0.89
     - -35.4
     - -53.2
     - 0.369

The first hold still moves the OTA input common mode by more than the plan's 45 mV when the
input common mode is 50 mV below mid-supply. The error of the held differential stays within
1.2 mV everywhere.

The run of 2026-12-21 on the earlier circuit
--------------------------------------------

The figures below describe the circuit before the sample ended on p2e alone and before the
calibration gates and the VCMI divider changed. They come from ``make crossings``, started at
02:38 UTC on 2026-12-21 and finished at
03:29 UTC. It ran on the working tree of that time, which was commit eaaeb22 with changes not
yet committed, and the tree changed while it ran. The phase generator (``spice/phase_gen.spice``)
changed at 02:50 UTC, the settling bench at 03:18 UTC, and the bias generator's netlist was
built again at 03:02 UTC. Each table gives the time at which its runs started, so you can tell
which version a run saw. The three settling runs read the same deck.

Some runs were added or repeated after that run, with the same commands:

- sampling_cm at every corner from 03:50 UTC, once the bench also read the output common mode
  and its mode bits had 1 ns edges. Its earlier runs (from 03:00 and 03:29 UTC) gave figures
  within 0.1 mV of these.
- pd_current at ss_cold_bcs at 03:39 UTC, once the configuration listed ``idd_ua`` as printed.
  In the first run (02:44 UTC) signoff took the figure of 0.00045 uA for a missing unit prefix
  and left the row unmeasured.
- warmup at the three crossings from 03:48 UTC, because its bench joined
  ``signoff/donacyc.toml`` during the run.
- stability and sampling_cm at ff_hot, a sign-off corner, at 03:46 and 04:00 UTC, for
  comparison with ff_hot_wcs.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 16 18 22 10 10 10 14

   * - Bench
     - Figure
     - Limit
     - ff_low
     - ss_cold_bcs
     - ff_hot_wcs
     - Started (UTC)
   * - startup
     - ratio
     - at least 0.98 (row startup)
     - 0.999993
     - 0.999996
     - 1.000
     - 02:38
   * - startup
     - VCMI in warm-up (V)
     - 0.30 to 0.35 (budget)
     - 0.302
     - 0.301
     - 0.369
     - 02:38
   * - startup
     - VCMO in warm-up (V)
     - AVDD/2 (budget)
     - 0.538
     - 0.538
     - 0.637
     - 02:38
   * - pd_current
     - idd_ua (uA)
     - at most 5 at the fast corner and 125 C (row pd_current)
     - 1.50
     - 0.00046
     - 1.64
     - 02:39, 03:39, 02:48
   * - comparator_delay
     - delay_ns at 1 mV (ns)
     - at most 10 at ss_cold (budget)
     - 0.75
     - 1.10
     - 0.54
     - 02:54
   * - comparator_delay
     - cin_ff (fF)
     - at most 50 (budget)
     - 44.2
     - 40.1
     - 48.0
     - 02:54
   * - bootstrap_track
     - track_error_mv (mV)
     - none set
     - 1.73
     - 1.95
     - 1.86
     - 02:55
   * - bootstrap_track
     - vgs_max_v (V)
     - at most 1.65 (project row bootstrap_gate_stress)
     - 1.21
     - 1.28
     - 1.47
     - 02:55
   * - bootstrap_track
     - vds_max_v (V)
     - at most 1.65 (project row bootstrap_drain_stress)
     - 1.21
     - 1.28
     - 1.47
     - 02:55
   * - ota_gain
     - gain_swing_db at +-0.25 V per side (dB)
     - at least 66 (budget)
     - **51.0**
     - 69.5
     - **52.7**
     - 02:56
   * - phase_gen
     - early_ns (ns)
     - at least 0.03 (project row phase_early_first)
     - 0.088
     - 0.131
     - 0.061
     - 02:56 to 02:59
   * - phase_gen
     - gap_ns (ns)
     - at least 0.1 (project row phase_nonoverlap)
     - 0.34
     - 0.54
     - 0.22
     - 02:56 to 02:59
   * - phase_gen
     - retime_ns (ns)
     - at least 0.1 (project row phase_retime)
     - 0.38
     - 0.61
     - 0.27
     - 02:56 to 02:59
   * - phase_gen
     - window_ns (ns)
     - at least 1.5 (project row decision_window)
     - 2.35
     - 3.32
     - 2.26
     - 02:56 to 02:59
   * - phase_gen
     - decision_ns (ns)
     - within window_ns
     - 0.43
     - 0.56
     - 0.31
     - 02:56 to 02:59
   * - phase_gen
     - dac_margin_ns (ns)
     - at least 0.5 (project row decision_before_dac)
     - 1.79
     - 2.42
     - 1.85
     - 02:56 to 02:59
   * - calswitch
     - error_uv (uV)
     - at most 50 (project row calswitch_error)
     - 1.46
     - 1.33
     - 0.92
     - 03:11 to 03:12
   * - warmup
     - current_error_pct (%)
     - at most 1 (project row warmup_current)
     - 0.0010
     - 0.00085
     - 0.017
     - 03:48 to 03:49
   * - warmup
     - vcmi_error_mv (mV)
     - at most 1 (project row warmup_vcmi)
     - 0.019
     - 0.025
     - 0.25
     - 03:48 to 03:49
   * - warmup
     - vcmo_error_mv (mV)
     - at most 1 (project row warmup_vcmo)
     - 0.012
     - 0.033
     - 0.69
     - 03:48 to 03:49
   * - warmup
     - cm_error_mv (mV)
     - at most 1 (project row warmup_common_mode)
     - 0.0000011
     - 0.0000086
     - 0.0000043
     - 03:48 to 03:49
   * - settling
     - settle_ns (ns)
     - at most 70 (row settling)
     - 38.6
     - 25.9
     - 40.7
     - 03:13, 03:18, 03:22
   * - stability
     - pm_deg (deg)
     - at least 60 (row stability)
     - 91.7
     - 75.0
     - **stopped** (93.8 printed)
     - 03:27 to 03:28
   * - stability
     - cm_pm_deg (deg)
     - at least 45 (row stability_cm)
     - 115.7
     - 115.9
     - **stopped** (114.6 printed)
     - 03:27 to 03:28
   * - stability
     - buffer_pm_deg (deg)
     - at least 60 (row stability_buffer)
     - 80.2
     - 87.3
     - **stopped** (no crossing)
     - 03:27 to 03:28

.. list-table:: sampling_cm, first hold
   :header-rows: 1

   * - Corner
     - Input common mode offset (mV)
     - error_mv
     - cm_shift_mv
     - output_cm_mv
     - input_cm_v, 20 ns in and at the end
     - vcmi_v
     - Started (UTC)
   * - tt
     - 0
     - -1.48
     - -5.8
     - -18.2
     - 0.322, 0.328
     - 0.334
     - 03:53
   * - tt_cm_high
     - +50
     - -2.24
     - **-51.3**
     - -19.7
     - 0.278, 0.282
     - 0.334
     - 03:54
   * - tt_cm_low
     - -50
     - -1.05
     - 40.1
     - -16.6
     - 0.366, 0.374
     - 0.334
     - 03:56
   * - ss_cold
     - 0
     - -0.88
     - 11.4
     - 8.1
     - 0.288, 0.314
     - 0.302
     - 03:57
   * - ss_cold_cm_high
     - +50
     - -1.39
     - -34.3
     - 6.8
     - 0.245, 0.268
     - 0.302
     - 03:58
   * - ss_cold_cm_low
     - -50
     - -0.67
     - **57.5**
     - 9.6
     - 0.331, 0.360
     - 0.302
     - 03:59
   * - ff_low
     - 0
     - -2.75
     - -9.6
     - -22.2
     - 0.290, 0.291
     - 0.301
     - 03:50
   * - ss_cold_bcs
     - 0
     - -1.13
     - 20.3
     - 14.6
     - 0.307, 0.323
     - 0.302
     - 03:51
   * - ff_hot_wcs
     - 0
     - -2.30
     - **-53.0**
     - **-77.0**
     - 0.320, 0.311
     - **0.364**
     - 03:52
   * - ff_hot (sign-off corner)
     - 0
     - -2.65
     - -40.1
     - -62.3
     - 0.336, 0.326
     - **0.366**
     - 04:00

Misses
------

No block stopped working at ff_low or ss_cold_bcs. These are the figures that miss a row or a
budget, or that could not be measured:

- The OTA's DC gain at +-0.25 V per side is 51.0 dB at ff_low and 52.7 dB at ff_hot_wcs, against
  the budget of 66 dB. At ff_low the gain at +-0.5 V per side falls to -6.8 dB, because the
  outputs run out of range there (the budget asks only +-0.25 V). This adds to the shortfall
  recorded in the failure note "OTA DC gain below budget at the hot corners".
- The stability run at ff_hot_wcs stopped. The VCMO buffer's loop in the warm-up configuration
  never reaches a gain of 1 (0.93 at 1 kHz, 0.92 at 100 kHz), so its crossing measure fails and
  signoff voids the run, including the differential and common-mode margins that it printed
  before. In the same configuration VCMO sits at 0.636 V against its reference VREFO of 0.660 V,
  so the buffer does not regulate. The startup bench shows the same VCMO (0.637 V) with the OTA
  in its warm-up state. At ff_hot, with the passives at bcs, the same loop has 82.3 degrees, so
  the fault belongs to this crossing. The loop gain and the operating point were read at
  03:45 UTC by running the deck of that run again in ngspice, with an operating point and the
  warm-up loop gain added to its output.
- With the input common mode 50 mV off, the first hold shifts the OTA input common mode by
  -51.3 mV at tt_cm_high and by 57.5 mV at ss_cold_cm_low, against the budget of 45 mV. The part
  that the input common mode moves, taken against the run at AVDD/2 of the same corner, is
  45.5 to 46.1 mV at both corners. The rest is already there at AVDD/2 (-5.8 mV at tt, 11.4 mV at
  ss_cold), where the OTA output common mode in the first hold is 18 mV below VCMO at tt and 8 mV
  above it at ss_cold. At ss_cold_cm_low the OTA inputs sit at 0.360 V at the end of the hold.
- At ff_hot_wcs the first hold puts the OTA output common mode 77.0 mV below VCMO and the input
  common mode 53.0 mV below VCMI, with the input common mode at AVDD/2. ff_hot gives -62.3 mV and
  -40.1 mV, so the fast, hot corner has most of it already.
- VCMI follows the supply and reaches 0.364 to 0.369 V at 1.32 V, above the budget of 0.30 to
  0.35 V. It does the same at ff_hot (0.366 V).

The held differential output stays within 2.8 mV of the 0.4 V input at every corner, so the OTA
holds the sample at these common modes. The bootstrapped switch stays within 1.65 V at every
crossing, and its largest device voltage exceeds the supply at all three (1.21 V at 1.08 V).

After the CMFB change
---------------------

The CMFB's switch sets are now closed in every reset cycle, the sample cycle included (note on
the calibration input mismatch), so the three benches above that instantiate the analog core,
sampling_cm, phase_gen and pd_current, were run again at their crossings on 2026-12-21 from
15:00 UTC with the same commands, on the circuit of the commit that made the change. The tables
above keep the earlier figures. The other benches do not contain the changed gates.

.. list-table:: sampling_cm, first hold, after the CMFB change
   :header-rows: 1

   * - Corner
     - Input common mode offset (mV)
     - error_mv
     - cm_shift_mv
     - output_cm_mv
     - input_cm_v, 20 ns in and at the end
     - vcmi_v
   * - tt
     - 0
     - -1.47
     - 8.1
     - -1.8
     - 0.334, 0.343
     - 0.335
   * - tt_cm_high
     - +50
     - -2.23
     - -34.7
     - 0.3
     - 0.292, 0.300
     - 0.335
   * - tt_cm_low
     - -50
     - -1.05
     - **50.6**
     - -4.4
     - 0.376, 0.385
     - 0.334
   * - ss_cold
     - 0
     - -0.88
     - 22.5
     - 20.0
     - 0.296, 0.325
     - 0.303
   * - ss_cold_cm_high
     - +50
     - -1.38
     - -21.8
     - 20.6
     - 0.254, 0.281
     - 0.303
   * - ss_cold_cm_low
     - -50
     - -0.67
     - **67.3**
     - 19.7
     - 0.339, 0.370
     - 0.303
   * - ff_low
     - 0
     - -2.79
     - 4.8
     - -4.8
     - 0.303, 0.306
     - 0.301
   * - ss_cold_bcs
     - 0
     - -1.13
     - 33.4
     - 28.6
     - 0.319, 0.336
     - 0.303
   * - ff_hot_wcs
     - 0
     - -2.28
     - -30.1
     - **-51.7**
     - 0.340, 0.335
     - **0.365**

With the CMFB held in the sample cycle, the OTA output common mode in the first hold now sits
within 5 mV of VCMO at tt and ff_low (it was 18 and 22 mV below), but 19.7 to 28.6 mV above it
at the slow, cold corners (6.8 to 14.6 mV before), and 51.7 mV below it at ff_hot_wcs (77.0
before). The input common mode follows: the shift at ss_cold_cm_low grew from 57.5 to 67.3 mV,
and tt_cm_low now also misses the 45 mV budget (50.6 mV), while tt_cm_high and ff_hot_wcs now
meet it. The held differential output stays within 2.8 mV of the input at every corner.

phase_gen gave, at ff_low, ss_cold_bcs and ff_hot_wcs: early_ns 0.088, 0.131 and 0.061; gap_ns
0.34, 0.54 and 0.22; retime_ns 0.37, 0.60 and 0.26; window_ns 2.35, 3.31 and 2.26; decision_ns
0.43, 0.55 and 0.31; dac_margin_ns 1.80, 2.43 and 1.85, each within its project row as before.

pd_current stopped at ss_cold_bcs with "timestep too small" at 19.2 ns, in the supply ramp,
"trouble with node vrefp", so it gave no figure there (it gave 0.00045 uA before the change).
The bench drives the core from sources, with no co-simulation, and its cause was not looked into.
At ff_low and ff_hot_wcs it gave 1.504 and 1.636 uA on AVDD, as before (at most 5, row
pd_current).
