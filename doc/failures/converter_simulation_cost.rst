Whole-converter deck over its simulation budget
===============================================

What was seen
-------------

The first whole-converter deck cost about 44 ms an accepted time point and 428 points in an
active cycle, against a plan of 10 ms and 400. A full run took 30 to 60 minutes, so CI capped
the whole-converter benches and their rows stood in ``signoff/pending``. ngspice's ``rusage``
showed 86% of the time in device loading, five to six Newton iterations an accepted point and a
quarter of the points rejected. Almost every point fell in six bursts of 40 to 70 points a cycle,
about 0.5, 3.5 and 7.5 ns after the rising CLK edge and 1, 4 and 8 ns after the falling one.

Cause
-----

Each burst is a chain of switching events that the solver follows in steps of 10 to 20 ps, and
every device is loaded at each step. The first phase generator made both edges of each phase
through an RC delay and a delay cell, and the comparators latched on p2, so every clock edge
started three events one after another (the clock buffers, the first phase, the second phase
with its drivers and, at the falling edge, the decision). In a gated cycle the same clock input
cost about 116 points, and the iteration ran 4 to 6 rounds of 18 gated cycles.

Fix
---

The phase generator was rebuilt so that each edge starts fewer events. p1 falls at once with CLK
and rises two gate delays after p2 has fallen, with a buffer where the first cut had a delay
cell. The comparators latch about 0.4 ns after p1 falls, in the same burst, and decide before
p2 closes the DAC, so the decision no longer makes a burst of its own at p2. p2 keeps an RC delay
on both of its edges (see the note on "timestep too small" for why not on one alone). The logic's
iteration takes 14 gated cycles a round instead of 18 (doc/logic.rst).

The full converter run at ss_hot of 2026-12-21 (README, cost table) took a median of 316
accepted points in a calibration cycle against 428, 108 in a gated cycle against 116, and 43.7
ms a point, 50 minutes for the whole run with four to eight runs side by side. That is a quarter
less a cycle, far from the factor of three to five that CI needs. The iteration took 112 gated
cycles, not the 57 to 71 that the logic's own tests give for its loops, so the circuit's alpha
and beta (1.9925 and 1.0076 at ss_hot) take eight rounds to settle.

Looser simulator settings were measured on the first 6 us of the calibration-only bench at tt
(build/exp runs of 2026-12-21): a maximum step of 50 ns saved 3% of the Newton iterations,
xtrtol 15 saved 14%, both together 17%, and reltol 1e-3 with both and KLU 54%. None is used,
because each of them made the whole-converter runs stop with "timestep too small" at one corner
or another, and at reltol 1e-3 a kit latch lost its state (note on "timestep too small").

The whole-converter rows therefore stay expensive, CI caps their runs, and ``signoff/pending``
keeps the cost targets open. What is left to try: fewer transistors switching at the edges (one
set of track and hold drivers for both comparators, latches without reset), an iteration that
converges in fewer rounds (a real-number model of the iteration, run while the logic was
reworked, gave about three rounds for a two-dimensional Newton step against 5.8 for the
fixed-point map, at about nine more multiplier cycles a round), and whole-converter runs that
share their calibration.
