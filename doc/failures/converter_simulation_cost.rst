Whole-converter deck over its simulation budget
===============================================

What was seen
-------------

The first whole-converter deck cost about 44 ms an accepted time point and 428 points an
active cycle, against a plan of 10 ms and 400, so a full run took 30 to 60 minutes. In the CI
run of 2026-12-21 (``.ci/run``, eight runs at a time) a converter run took 64 to 71 minutes of
CPU and a calibration-only run 23 to 30, about 575 CPU minutes for the fifteen against the 300
of the plan.

Cause
-----

Almost every point falls in six bursts a cycle, about 0.5, 3.5 and 7.5 ns after each CLK edge.
Each burst is a chain of switching events that the solver follows in steps of 10 to 20 ps, and
every device is loaded at each step (86% of the time in device loading). Between the edges the
largest time step sets the count: with 2 ns, at least 167 of the 238 to 252 points of a gated
cycle.

Attempts
--------

1. Phase generator with fewer events an edge: 316 to 332 points an active cycle instead of 428
   (full converter runs at ss_hot and ff_hot, 10 ns step).
2. 14 gated cycles a round instead of 18 (doc/logic.rst): 112 gated cycles at ss_hot, not 144.
3. Looser settings (reltol 1e-3, xtrtol 15, KLU): up to 54% fewer Newton iterations over the
   first 6 us at tt (build/exp), but runs stopped and a latch lost its state, so none is used.
4. Largest step 5 ns instead of 2 ns: 369 and 151 points an active and a gated cycle instead
   of 456 and 249, and 110,334 Newton iterations instead of 127,316 (sample 6 of the
   calibration-only bench at tt, run by hand to its commit with each step).
5. Newton steps on r with the exact slope instead of the fixed-point map: 38 gated cycles from
   the end of pass n to the commit instead of 98 to 140, and 23,180 accepted points to the commit
   (samples 2 and 6 of the calibration-only bench at tt with the 5 ns step, run by hand).

Fix
---

The whole-converter benches take a largest step of 5 ns (attempt 4), and the calibration takes
Newton steps with the exact slope, about three rounds of 16 gated cycles instead of 8 to 10 of
14 (doc/failures/iteration_limit_cycle.rst). The cost that each run left is in the README's cost
table. What is left to try: fewer transistors switching at the edges (one set of track and hold
drivers for both comparators, latches without reset), and whole-converter runs that share their
calibration.
