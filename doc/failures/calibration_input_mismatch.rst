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

The OTA's output common mode ran away in the sample cycle. Mismatch sample 8 was run again from
its run folder to 8 us with the MDAC's nodes saved (build/dbg runs of 2026-12-21, the same deck
and seed). In the warm-up the outputs sat at 0.593 V. In the sample cycle that follows, the
output common mode, and VCMO with it, fell from 0.594 V to 0.109 V within the cycle, and VCMI
from 0.334 V to 0.254 V. The first hold then started from an output common mode of 0.196 V and
ended at 0.424 V, far from VCMO, and the OTA's input difference in that hold was 9.45 mV against
2.9 mV in every other hold. After pass 0 the same sample cycle left 0.537 V. The held input of
pass 0 was +0.10689 V and of pass 1 +0.11875 V, 11.9 mV apart, as in the full run.

In a reset cycle the OTA's inputs sit on VCMI and its outputs on VCMO through the reset
switches, open loop. VCMO is also the CMFB's reference, so the CMFB sees no error while the
outputs are held there. In the warm-up both CMFB switch sets are closed and the CMFB's state is
fixed, but in the sample cycle they switched on p1 and p2 as in a conversion, and the common
mode drifted with nothing to pull it back. How far it went depended on the state that the
previous cycles left, so it differed after the warm-up and after a pass, and the OTA's offset
and gain at that common mode turned it into a differential error in the first hold. At the
nominal corners the OTA has no offset and the drift did not show in the held inputs.

Two changes were run on the same folder:

* Outputs shorted to each other in the sample cycle instead of tied to VCMO (VCMO only in the
  warm-up): VCMO stayed within 60 mV, but the output common mode still fell to 0.091 V, and the
  held inputs of passes 0 and 1 were +0.10902 and +0.11967 V, 10.7 mV apart.
* Both CMFB switch sets closed in every reset cycle, the warm-up and the sample cycle: the sample
  cycle stayed at 0.594 V (VCMO 0.594 V, VCMI 0.334 V), the first hold ended at 0.5935 V, and the
  held inputs of passes 0 and 1 were +0.12006 and +0.12004 V, 0.02 mV apart. Sample 10, run the
  same way to 9 us, held +0.12678 and +0.12677 V.

Fix
---

The CMFB's two switch sets are now closed in every reset cycle, warm-up and sample (adc_core:
the CMFB controls take the reset signal instead of the warm-up signal), so each conversion
starts with the CMFB in the same state as after the warm-up. The calibration-only runs of every
mismatch sample are now in CI.

In the CI run of 2026-12-21 on a clone with the circuit and benches of this commit (``.ci/run``),
the alpha error was 0.0173, 0.0171, 0.0017, 0.0012, 0.0201, 0.0253, 0.0165, 0.0118 and 0.0133% in
samples 1 to 5 and 7 to 10, against 1.16 to 4.93% before in most of them. Sample 6 stopped with
"timestep too small" before its commit (note on the converter's time step), so the
alpha_error_mismatch row stays in ``signoff/pending`` for that run alone. The converter bench's
INL fell at the same time from 0.883 to 0.411 LSB at ss_cold and from 0.731 to 0.306 LSB at
ff_hot.

The fix has a cost at the crossings. With the CMFB held through the sample cycle, the first hold
starts from the CMFB's warm-up state, and the OTA output common mode in that hold sits 19.7 to
28.6 mV above VCMO at the slow, cold corners (6.8 to 14.6 mV before). With the input common mode
50 mV below mid-supply the OTA input common mode then moves by 67.3 mV at ss_cold (57.5 mV
before) and 50.6 mV at tt (40.1 mV before), against the plan's 45 mV budget (sampling_cm runs of
2026-12-21 after the change, ``doc/crossings.rst``). The held differential output stays within
2.8 mV of the input there, and ``signoff/pending`` keeps the miss (crossing_input_cm).
