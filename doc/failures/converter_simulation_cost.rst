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

The phase generator was rebuilt so that each edge starts fewer events. p1 now rises two gate
delays after p2 has fallen and falls at once with CLK, so the rising edge of p1 needs no RC
delay. The comparators latch about 0.4 ns after p1 falls, in the same burst, and decide before
p2 closes the DAC. The delay cell behind p1 became a buffer. With the logic's iteration cut to 14
gated cycles a round (doc/logic.rst), a calibration at tt has about 60 gated cycles instead of
about 90.

Measured at tt on the first 6 us of the calibration-only bench (build/exp runs of 2026-12-21,
reltol 1e-4, Gear, xtrtol 7, five runs side by side), the pass cycles took 310 to 350 accepted
points against 395 to 460 for the first cut, and the run 29,704 Newton iterations against
37,686: a fifth less. Most of the remaining points lie in three bursts: about 95 points in the
2.5 ns after the rising edge, 80 after the falling edge and 40 when p2 rises.

Looser simulator settings were measured on the same 6 us: a maximum step of 50 ns saved 3% of
the iterations, xtrtol 15 saved 14%, both together 17%, and reltol 1e-3 with both and KLU 54%.
None is used, because each of them made the whole-converter runs stop with "timestep too small"
within a few microseconds at one corner or another (see the note on that failure), and the
specification's residue accuracy has not been shown with them.

The whole-converter rows therefore stay expensive: the README's cost table gives the figures of
the latest full runs, and ``signoff/pending`` keeps the cost target open.
