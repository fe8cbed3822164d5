Calibration passes sample different inputs in mismatch samples
===============================================================

What was seen
-------------

The ten mismatch samples of the calibration-only bench ran in full for the first time on
2026-12-21 (``signoff sim signoff/donacyc.toml alpha --corner tt --samples 10``, the OTA and the
capacitor pair extracted, before CI capped the bench again). The alpha that the logic committed
and the alpha measured directly on the held residues of passes 0 and n disagreed by far more
than the 0.2% of the alpha_error_mismatch row in most samples (the README lists each). At the
nominal corners the same two figures agree within 0.06%.

The held residues of the same runs show why (``vout.dat`` of each run, the output held just
before p1 ends). Pass 0 and pass 1 both sample +VCAL, so the output held in their second cycle,
the sampled input carried to the output, should be the same. It was not: pass 0 minus pass 1 was
-12.6 mV in sample 8, -9.4 mV in sample 2, +5.1 mV in sample 5, +3.0 mV in sample 1, -2.6 mV in
sample 3, -0.6 mV in sample 4 and +0.15 mV in sample 6. The alpha errors follow these in the same
order (4.93, 3.75, 1.88, 1.16, 1.22, 0.30 and 0.05%), about 0.4% a millivolt, as the forced-decision
method predicts for a difference between the inputs of passes 0 and 1. The first amplification
itself is sound: alpha measured on it was 2.001 to 2.016 in every sample.

The held input also carries an offset of 10 to 20 mV (pass 0 plus pass n), which cancels in the
differences that the calibration uses and is not the fault.

Cause
-----

Not found. Pass 0 follows the three warm-up cycles, and pass 1 follows the last decision of
pass 0, so the difference points at a state that the previous cycle leaves behind and the sample
cycle does not clear, and that only mismatch turns into a differential error. The calibration
switch is not it: the calswitch row settles the switch within microvolts from either end of the
residue range at every corner. Candidates still to be run: the feedback capacitors' reset before
the transfer, the OTA's output common mode left by the previous residue, and the comparators'
threshold networks.

Fix
---

None yet. The alpha_error_mismatch row stands in ``signoff/pending`` with these figures. The
next step is a block bench that repeats pass 0 and pass 1 after different residues on one
mismatch sample and saves the charge on each capacitor, to find which one carries the memory.
