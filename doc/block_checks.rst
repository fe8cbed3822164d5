Block checks
============

The MDAC, the bias generator and the bootstrapped switch each have short benches that check them
alone, with their real neighbours as load. Each bench runs at the four corners in a few seconds to
a few minutes with ``signoff sim signoff/donacyc.toml BENCH --corner CORNER``, and most of them
carry a row of the project in ``signoff/donacyc.toml``. The figures below are from runs of
2026-12-21 on the schematic of the circuit before the OTA's zero resistor and the Ch output gate
changed, except the tables marked 2026-12-22, which are on the circuit of this commit with the OTA
extracted. The OTA gain bench has no row and runs from ``benches/long_runs.toml``.

Calibration input switch
------------------------

Ch's bottom plate takes VCAL through a 16u/16u transmission gate for one 333 ns sample cycle.
``benches/calswitch.sp`` holds the bottom plate at either end of the residue range (0.25 V
above or below mid-rail on each side), closes the straight or the crossed switch of the MDAC
through a kit-cell driver, and reads the bottom plate against the VCAL pin it is connected to as
the top plate opens, 12 ns before the cycle ends. The figure is the worst of the eight plates. A
difference of 1 mV between the calibration passes moves alpha by about 0.4%, so the limit of
50 uV keeps this error within a tenth of the alpha_error row.

.. list-table:: calswitch, 16u/16u gates, signoff sim runs of 2026-12-21
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - error_uv (uV)
     - at most 50
     - 0.021
     - 1.61
     - 0.83
     - 0.40

The errors are junction leakage, not settling. The single 1u NMOS of the first cut left
191 mV at ss_cold on the same bench, and the 4u/4u gates that followed it left at most 3.82 uV.
The gates were widened to 16u/16u for the sampling gain at ss_cold (next section).

First-hold gain of the input and calibration paths
--------------------------------------------------

The calibrated slope is 1024 * g_in / g_cal codes/V, where g_in and g_cal are the gains with
which VIN and VCAL reach the first hold, so the two paths must match. ``benches/sampling_gain.sp``
runs the analog core with the mode bits driven as the logic drives them: four warm-up cycles,
then samples of VIN at +-0.125 V and of VCAL straight and crossed, each followed by its first
hold, read 5 ns before p1 ends. It prints both gains and offsets for the model, and the row
sampling_gain_mismatch holds g_in / g_cal within 0.05%. The phase_gen bench holds the
fall of Ch's top-plate control at least 0.1 ns before the input switch opens
(phase_sample_edge).

.. list-table:: sampling_gain, signoff sim runs of 2026-12-22, OTA extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - gain_mismatch_pct (%)
     - at most 0.05
     - 0.0018
     - 0.0017
     - 0.0201
     - 0.0068

With 4u/4u calibration gates and the 89 kohm VCMI divider the ss_cold figure was 0.261%
(``doc/failures/sampling_gain_sscold.rst``).

Flip-around settling through the MDAC switches
----------------------------------------------

``benches/settling.sp`` runs two stages of bias, OTA, MDAC and both sub-ADC comparators through a
sample cycle, a hold (p1) and a flip-around (p2), with every switch driven by a kit-cell driver.
One stage samples zero and takes D = +1, a 0.5 V differential step through the DAC switches; the
other samples +Vcal (0.125 V) and takes D = 0, so the two Cs bottom plates are shorted near
mid-rail. The post script ``scripts/settling.tcl`` finds the time after p2 starts at which each
output stays within 0.05% of its final value, and settle_ns is the slower of the two. The Cs
sample gates and the D = 0 short are 16u/16u, under 4.8 kohm over the residue range at ss_cold.

.. list-table:: settling, 2026-12-22, OTA extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - settle_ns (ns)
     - at most 70
     - 50.6
     - 64.8
     - 66.9
     - 39.8
   * - D = +1 step (ns)
     - 
     - 50.6
     - 64.8
     - 66.9
     - 39.8
   * - D = 0 step (ns)
     - 
     - 41.4
     - 52.5
     - 48.0
     - 34.4

With the 2u/4u gates of the first cut, the D = 0 step took 128.1 ns at ss_cold. The D = +1 step
is the slower one since the OTA's zero resistors went to 2.4 kohm: the zero adds hold margin and a
slow closed-loop pole near it (note "OTA hold loop margin read with a flipped current ratio and
stand-in loads").

OTA loops
---------

``benches/stability.sp`` finds the OTA's differential return ratio in hold and in flip-around
without opening the loop, by Tian's double injection at the OTA outputs: a series voltage in one
copy of the loop and a current into the driver side in another. ``benches/loop_probe.sp`` holds the
probe, the combination of the two copies and the phase margin, and ``tests/test_loop_probe.tcl``
runs them on loops of known return ratio. The loads are the core's own MDAC and sub-ADC with their
switches held as in each phase of a decision cycle. In hold, Ch alone is in feedback and both
comparators track. In flip-around with D = 0, Cs and Cf are on the summing nodes and the
comparators have latched. Each copy makes its own 50 ohm sources and kit-cell drivers. pm_deg is
the lower of the two phases. The common-mode loops of both CMFB stages use each stage's pair
transconductance from a copy with its outputs shorted, and cm_pm_deg is the lowest of the four.

.. list-table:: stability, 2026-12-22, OTA extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - hold (deg)
     - 
     - 81.7
     - 82.2
     - 66.1
     - 83.2
   * - hold crossing (MHz)
     - 
     - 47.4
     - 35.5
     - 32.3
     - 60.9
   * - flip-around (deg)
     - 
     - 87.6
     - 87.6
     - 87.5
     - 89.0
   * - flip-around crossing (MHz)
     - 
     - 27.4
     - 20.6
     - 19.8
     - 34.8
   * - pm_deg (deg)
     - at least 60
     - 81.7
     - 82.2
     - 66.1
     - 83.2
   * - cm_pm_deg (deg)
     - at least 45
     - 113.9
     - 117.2
     - 115.8
     - 111.0

The plan budgets 65 degrees in hold at the worst corner. The zero resistors RZ (2.4 kohm) set the
hold margin, and the Ch output gate (8u NMOS, 20u PMOS) costs some of it at ss_cold (note "OTA hold
loop margin read with a flipped current ratio and stand-in loads").

VCMO buffer loop
----------------

The VCMO buffer is a two-stage amplifier with Miller compensation into the VCMO decoupling
capacitor. ``benches/stability.sp`` finds its return ratio without opening the loop: a floating
current across the drains of its input pair, which acts as one differential transconductor, and
that pair's transconductance from a copy with its drains and tail shorted. It does so with the OTA
in hold and in flip-around, and in warm-up with the OTA outputs on VCMO through the MDAC's reset
switches and both CMFB switch sets closed, the heaviest load. buffer_pm_deg is the lowest of the
three. On the first cut's bias generator at tt, the method gave 68.1 degrees at 3.03 MHz, and a
scratch copy with the loop broken at the gate of MOI gave 67.3 degrees at 3.05 MHz.

.. list-table:: stability, 2026-12-22, OTA extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - buffer_pm_deg (deg)
     - at least 60
     - 75.3
     - 83.3
     - 86.0
     - 81.5
   * - flip-around (deg)
     - 
     - 87.2
     - 92.5
     - 92.2
     - 81.5
   * - hold (deg)
     - 
     - 87.4
     - 92.3
     - 92.4
     - 82.2
   * - warm-up (deg)
     - 
     - 75.3
     - 83.3
     - 86.0
     - 81.7
   * - warm-up crossover (MHz)
     - 
     - 2.30
     - 1.89
     - 1.85
     - 1.88

The first cut's buffer ran out of range in warm-up at ff_hot and its loop never crossed unity.
``doc/failures/vcmo_buffer_warmup.rst`` gives the changes.

Bootstrapped switch stress
--------------------------

``benches/bootstrap_track.sp`` tracks a full-scale tone onto Ch for six sample cycles after
10 us off. It prints the largest gate voltage of any device of the switch, taken against source
or drain since the two swap roles, and the largest drain-source voltage, and names the device.
The SG13G2 Process Specification (section 2.1) allows 1.65 V gate-source on the thin-oxide NMOS
at 125 C, and the rows bootstrap_gate_stress and bootstrap_drain_stress hold both figures to it.

.. list-table:: bootstrap_track, 2026-12-21
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - vgs_max_v (V), on MP1
     - at most 1.65
     - 1.396
     - 1.270
     - 1.284
     - 1.472
   * - vds_max_v (V), on MP2
     - at most 1.65
     - 1.396
     - 1.270
     - 1.284
     - 1.472
   * - track_error_mv (mV)
     -
     - 1.82
     - 1.69
     - 1.78
     - 2.18

The peak lasts about 120 ps as EN rises (``doc/failures/bootstrap_switch_overstress.rst``).

Wake of the analog core
-----------------------

The first conversion after a wake needs the analog core settled 1.2 us after PD release.
``benches/warmup.sp`` holds bias, OTA and MDAC in the warm-up state (OTA inputs and outputs
reset, both CMFB switch sets closed, Ch, Cs and Cf bottom plates on the outputs), releases PD at
100 ns, and compares every figure with a copy that never powered down. The current figure is the
larger error of the bias generator's and the OTA's supply currents. The current, VCMI and VCMO
figures are the largest errors from 1.2 us after the release to the end of three warm-up cycles
(2.2 us), since the start-up can ring through a single reading. The common-mode figure is the
OTA output common mode at 2.2 us. The limits are 1% of current, small against the settling
row's margin, and 1 mV of common mode, small against the 50 mV window of VCMI and the 0.15 V
headroom of the outputs.

.. list-table:: warmup, 2026-12-21
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - current_error_pct (%)
     - at most 1
     - 0.0007
     - 0.0049
     - 0.0074
     - 0.0002
   * - vcmi_error_mv (mV)
     - at most 1
     - 0.031
     - 0.256
     - 0.180
     - 0.008
   * - vcmo_error_mv (mV)
     - at most 1
     - 0.042
     - 0.350
     - 0.282
     - 0.016
   * - cm_error_mv (mV)
     - at most 1
     - 0.0000005
     - 0.00004
     - 0.0005
     - 0.0000005
   * - settled output common mode less VCMO (mV)
     -
     - 0.06
     - 3.04
     - 8.26
     - -0.59
   * - settled bias generator current (uA)
     -
     - 67.7
     - 69.1
     - 40.9
     - 114.1

The settled offset of the outputs from VCMO is the OTA's warm-up current through the reset
gates. It was 52 mV at ss_cold with the 1u/2u gates of the first cut.

OTA DC gain against swing
-------------------------

``benches/ota_gain.sp`` loads the open-loop OTA with 1.2 pF per output in the CMFB state of
flip-around and sweeps the differential input outward from zero each way. It prints the gain at
0, +-0.25 and +-0.5 V per output side. The bench has no mismatch, so the two sides agree and
one figure stands for both. The budget is 66 dB at +-0.25 V per side. Run it with
``signoff sim benches/long_runs.toml ota_gain --corner CORNER``.

.. list-table:: ota_gain, 2026-12-21
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - gain_mid_db, 0 V (dB)
     -
     - 67.2
     - 59.4
     - 71.3
     - 55.5
   * - gain_up250_db and gain_down250_db, +-0.25 V (dB)
     - at least 66
     - 66.4
     - 57.9
     - 70.4
     - 54.1
   * - gain_up500_db and gain_down500_db, +-0.5 V (dB)
     -
     - 54.5
     - 6.0
     - 43.5
     - 42.3

The OTA misses the budget at the hot corners (``doc/failures/ota_gain_hot.rst``), and at ss_hot
the output leaves the high-gain region before 0.5 V per side. A sweep that starts with the
outputs in a rail can leave the bench's common-mode loop in a false state (a VCTL2 below ground
and the output common mode near the supply), which is why both sweeps start from zero.
