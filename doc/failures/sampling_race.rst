Ch's top plate closed again at the end of the sample
====================================================

What was seen
-------------

The calibrated slope of the converter is 1024 * g_in / g_cal codes/V, where g_in and g_cal are
the gains with which VIN and VCAL reach the first hold. With the top-plate control of the hold
capacitor Ch built as chtcm = (s_r & p1e) | p2e, the design review (Review of the corners and the
drawn core) read g_in 0.99774 and g_cal 0.98843 at tt, a ratio of 1.0094, and the
whole-converter runs gave calibrated slopes of 1025.6 to 1042.9 codes/V over the corners.

The phase generator bench, run with that control from a copy of its tt run folder, shows the
events at the end of the sample cycle (rising CLK edge at 1050 ns):

=====================  =========
Event                  Time (ns)
=====================  =========
p2e falls              1052.224
chtcm falls            1052.346
p1e rises              1052.477
chtcm rises            1052.599
s_r falls              1052.783
chtcm falls            1052.927
boot falls             1052.938
=====================  =========

Ch's top plate was back on VCMI when the input switch opened.

Cause
-----

The retimed SAMPLE (s_r) changes only after p2 has fallen at the rising edge, so it is still
high when p1e of the next cycle rises. The term s_r & p1e therefore closed Ch's top plate a
second time, and the sample ended when the bottom-plate switch opened. Ch took that switch's
signal-dependent charge, which differs between the bootstrapped input switch and the
calibration transmission gates, and the end of the sample moved with the retiming latch's
delay. The phase generator rows measured p1e, p2e and p2 but never chtcm, so they passed.

Fix
---

The term is gated by the logic's own SAMPLE, which falls 1 to 12 ns after p1e in the middle of
the sample cycle and is low when p1e rises again. The sample now ends on the fall of p2e alone:
at tt chtcm falls at 1052.321 ns and stays low until p2e of the next cycle, and boot falls at
1052.932 ns.

The other top-plate controls do not race. At the end of p1, xtcm (p1e or RST) opens 0.52 ns
before the Cs bottom plates (cso), and the comparators' top plates open on TRKB 0.20 ns before
their tracking switches, with no control closing again in between. chtin, which puts Ch's top
plate on the summing node, closes 0.50 ns after boot falls at tt.

The row phase_sample_edge measures the time from chtcm's last fall to boot's fall at the end of
the sample cycle, and gives no figure if chtcm closes again in between. The old control gives
0.011 ns on it. The sampling gain bench reads g_in and g_cal, and the row
sampling_gain_mismatch holds their ratio within 0.05%.

With the fix, ``signoff sim signoff/donacyc.toml phase_gen`` and ``sampling_gain`` at each corner
gave these figures (runs of 2026-12-21, before the calibration gates were widened):

=========  ================  ========  ========  ===================
Corner     sample_edge_ns    g_in      g_cal     gain_mismatch_pct
=========  ================  ========  ========  ===================
tt         0.611             0.99940   0.99936   0.0046
ss_hot     0.969             0.99864   0.99862   0.0029
ss_cold    0.991             0.99969   1.00230   0.261
ff_hot     0.447             0.99779   0.99772   0.0063
=========  ================  ========  ========  ===================

Calibration input at ss_cold
----------------------------

The mismatch row still failed at ss_cold after this fix, for another reason, which the note
"Calibration path gained on the input path at ss_cold" describes with its fix.

Calibrated slope
----------------

With both fixes the converter bench's best-fit line over its eight levels is
512.00 + 1023.47 codes/V at tt, ss_hot and ss_cold and 512.00 + 1024.69 codes/V at ff_hot
(``signoff sim signoff/donacyc.toml converter`` at each corner, 2026-12-21), against 1032.05,
1032.05, 1042.91 and 1025.57 codes/V before, in the CI run of bc2d0cd.
