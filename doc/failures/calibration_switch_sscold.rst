Calibration input switches did not settle Ch at ss_cold
=======================================================

What was seen
-------------

The calibration input switches were single 1u/0.13u NMOS devices. VCAL sits 62.5 mV either side
of mid-rail, where an NMOS with its gate at AVDD has little overdrive at 1.08 V and -40 C. The
calibration switch bench (``benches/calswitch.sp``) was run on a copy of the MDAC with the old
switches at ss_cold on 2026-12-21. After one sample cycle, Ch's bottom plate sat 191 mV from
VCALP when it started from the top of the residue range, and 49 mV away when it started from
the bottom. The three calibration passes then sampled different inputs, and alpha came out
wrong at ss_cold.

Cause
-----

An NMOS alone cannot pull a node up to a level near mid-rail with a 1.08 V gate drive: as the
bottom plate rises toward VCALP its overdrive falls toward the threshold, which is highest at
ss_cold, and the settling stalls. Narrow SG13G2 devices also have a higher threshold than wide
ones.

Fix
---

Each calibration switch is now a 4u/4u transmission gate with its own complement (CALSB, CALXB
on the MDAC). Over the residue range it is under 28 kohm at ss_cold, a 17 ns time constant on
Ch. With the same bench, the largest error is now 1.35 uV at ss_cold and 3.8 uV at ss_hot, set
by junction leakage, against the project's limit of 50 uV (row calswitch_error).
