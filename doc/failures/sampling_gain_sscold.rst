Calibration path gained on the input path at ss_cold
====================================================

What was seen
-------------

The first hold must take VIN and VCAL with the same gain, because the calibrated slope is
1024 * g_in / g_cal codes/V. At ss_cold the sampling gain bench read g_in 0.99969 and g_cal
1.00230, a mismatch of 0.261% against the 0.05% of the sampling_gain_mismatch row (``signoff sim``
run of 2026-12-21). The other three corners read 0.0029 to 0.0063%.

The same deck, run again from a copy of that folder with the OTA and bias nodes saved, shows what
happens in every sample cycle that follows a hold. The figures are from the sample cycle of the
straight calibration input (cycle 9 of the bench):

=========================  ==============  ==========================  ======================
Node                       before reset    extreme                     end of sample cycle
=========================  ==============  ==========================  ======================
VCMO                       0.5415 V        0.3345 V                    0.5200 V, +0.62 mV/ns
VCMI                       0.3026 V        0.2597 V                    0.3188 V, +0.061 mV/ns
O1P, O1N (OTA)             0.435, 0.417 V  0.503, 0.381 V (at 50 ns)   0.420, 0.418 V
OG (gate of the sink MOS)  0.351 V         0.024 V                     0.067 V
=========================  ==============  ==========================  ======================

In the sample cycle after the warm-up, where the outputs already sit on VCMO, VCMI moves by
0.0008 mV/ns as p2e falls.

Cause
-----

When RST rises, the 16u/16u output reset gates pull the OTA outputs from the held residue to VCMO
within a few nanoseconds. The step couples through the 1.9 pF Miller capacitors into the
first-stage outputs O1P and O1N, which move by about 50 mV in opposite directions. In reset the
OTA is open loop, and O1P and O1N return to VCTL1 only through the CMFB switches (three 1u
switches a side), with a time constant of about 80 ns in the waveform. The second stage's
sink current rises faster on the side whose O1 went up than it falls on the other side, so the
kick raises the second stage's total current. The OTA then draws up to 53 uA from VCMO through
the reset gates (measured with a 0 V source in series with them). The buffer's sink turns off, and its fixed four-unit
pull-up cannot hold VCMO, which falls by 0.2 V and is still recovering when the sample ends.

VCMI follows VCMO through the Cs and Cf capacitors, whose bottom plates sit on the outputs and
whose top plates sit on VCMI, and recovers through the divider (18 kohm behind VCMI) with 3.75 pF
of decoupling. Ch's top plate follows VCMI, and each bottom plate lags it by the resistance of its
switch times Ch. The 4u/4u calibration transmission gates are about 28 kohm, a different value on
the VCALP and VCALN sides, and the difference changes sign between the straight and crossed
samples, so it shows as a gain. The bootstrapped input switch is far smaller, and g_in is not
affected.

The kick itself belongs to the OTA's reset, which is drawn and signed off extracted and is not
changed here.

Attempts
--------

Each ss_cold figure below comes from a copy of the ss_cold run folder of the sampling gain bench
with the change made by hand in its deck (2026-12-21). Only the kept change was run at the other
corners.

=====  ======================================================  ============================
No.    change                                                  mismatch at ss_cold
=====  ======================================================  ============================
1      VCMO pull-up MOP driven from OB instead of VBP          0.150%
2      output reset gates 2u/2u, 4u/4u, 6u/6u, 8u/8u           0.017, 0.0054, 0.020, 0.061%
3      calibration gates 16u/16u, divider halved (kept)        0.024%
=====  ======================================================  ============================

1. With MOP's gate on OB, the load of the buffer's reference-side input device, the pull-up
   sources up to twice its quiescent current as VCMO falls. VCMO still fell to 0.368 V. Eight
   units with the sink doubled gave 0.167%. A buffer of this kind cannot follow a draw of
   53 uA at the bias current it has.
2. Narrower reset gates slow the output step and shrink the kick, but the outputs no longer
   reset. The sample cycle ended with 115, 92, 73 and 56 mV of the last residue between the
   outputs for 2u, 4u, 6u and 8u, and in warm-up the outputs sat 41 mV (4u/4u) and 22 mV (8u/8u)
   from VCMO, against 8.2 mV at 16u/16u. Every conversion would then start from the residue
   that the previous one left, so none was kept.
3. The calibration gates alone at 16u/16u gave 0.075% (a copy of the same folder). With the
   reset gates at 12u/12u as well it gave 0.090%, and at 8u/8u 0.020%, with the reset fault of
   attempt 2. Halving the divider as well, to 45 kohm in all (9 kohm behind VCMI), with the
   reset gates kept at 16u/16u, gave 0.024%.

Fix
---

The calibration transmission gates are 16u/16u, and the divider segments RD1 to RD18 are
9.55 um long (2.5 kohm each). VCMO still dips in the sample cycle after a hold, but in the copy
of attempt 3 VCMI moves by 0.006 mV/ns as p2e falls, against 0.061 mV/ns before, and the
calibration gates have a quarter of their old resistance. The divider now draws about 26 uA at
1.2 V against 13 uA before, computed from the string.

With the fix, ``signoff sim signoff/donacyc.toml BENCH --corner CORNER`` gave these figures
(runs of 2026-12-21, one bench at one corner each):

==========================  ==========  ==========  ==========  ==========  ================
Row                         tt          ss_hot      ss_cold     ff_hot      limit
==========================  ==========  ==========  ==========  ==========  ================
calswitch_error             0.02095     1.606       0.8319      0.4022      max 50 uV
pd_current                                                      1.67        max 5 uA
phase_early_first           0.08452     0.1312      0.1313      0.06088     min 0.03 ns
phase_nonoverlap            0.3242      0.5302      0.5361      0.2224      min 0.1 ns
phase_retime                0.3654      0.5806      0.5956      0.2628      min 0.1 ns
decision_window             2.408       3.698       4.006       1.729       min 1.5 ns
decision_before_dac         1.859       2.809       3.121       1.319       min 0.5 ns
phase_sample_edge           0.61        0.969       0.99        0.447       min 0.1 ns
sampling_gain_mismatch      0.0021      0.0019      0.02433     0.0074      max 0.05 %
settling                    43.13       49.75       57.15       37.24       max 70 ns
stability                   89.44       89.03       83.56       91.3        min 60 deg
stability_cm                108.4       111.9       110.5       106.6       min 45 deg
stability_buffer            74.92       82.96       85.69       81.38       min 60 deg
startup                     0.999998    0.999999    0.999963    0.999998    min 0.98
warmup_current              0.00028     0.00019     0.0076      4.4e-05     max 1 %
warmup_vcmi                 0.0031      0.01265     0.03715     0.001       max 1 mV
warmup_vcmo                 0.0023      0.01521     0.04992     0.001       max 1 mV
warmup_common_mode          1.3e-07     8e-07       3e-05       9.8e-08     max 1 mV
==========================  ==========  ==========  ==========  ==========  ================

Every row of these benches is met at every corner. Before the change the settling row read 57.342 ns at ss_cold
and 43.311 ns at tt (``signoff sim`` runs of the same day), and the power-down current
was 1.66 uA at ff_hot (note "VCMO buffer lost its loop gain in warm-up at ff_hot").
