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

The whole-converter rows therefore stayed expensive, CI capped their runs at the time, and
``signoff/pending`` keeps the cost targets open. What is left to try: fewer transistors switching at the edges (one
set of track and hold drivers for both comparators, latches without reset), an iteration that
converges in fewer rounds (a real-number model of the iteration, run while the logic was
reworked, gave about three rounds for a two-dimensional Newton step against 5.8 for the
fixed-point map, at about nine more multiplier cycles a round), and whole-converter runs that
share their calibration.

Attempts so far
---------------

1. Phase generator rebuilt so that each clock edge starts fewer switching events (section Fix):
   428 accepted points an active cycle became 316 to 332 (full runs of 2026-12-21 at ss_hot and
   ff_hot, with a 10 ns largest step).
2. The logic's iteration takes 14 gated cycles a round instead of 18 (doc/logic.rst): 112 gated
   cycles at ss_hot, where 18 a round would have taken 144.
3. Looser simulator settings (section Fix, and the note on the converter's time step): up to
   half the Newton iterations, but each stopped the runs at one corner or another, and reltol
   1e-3 lost a latch's state, so none is used.

The largest step of 2 ns that the runs need to go through (note on the converter's time step)
then cost more. In the full runs of 2026-12-21 with the OTA and the capacitor pair extracted
(``signoff sim signoff/donacyc.toml converter``, fourteen runs side by side on eight cores),
an active cycle took 432 to 451 accepted points and a gated one 238 to 244, where the steps
between the edges are now 2 ns; a converter run took 440,687 to 491,334 Newton iterations and
74 to 79 minutes of CPU at 9.6 to 10.1 ms an iteration (about 7 ms with fewer runs beside it).
Against the earlier runs of the same day (10 ns largest step, all cells from their schematics,
368,099 iterations at ss_hot and 391,804 at ff_hot) the points grew by about 40% in an active
cycle and doubled in a gated one, but the Newton iterations only by 17 to 20%, since a short step
needs fewer iterations.

Iteration in fewer rounds (not built)
-------------------------------------

The fixed point of the iteration needs only r = 1/alpha: beta' = beta * P_b(r) with
P_b(r) = sum b_k r^(k-1), so at the fixed point P_b(r) = 1, and then beta = 1/(2 r P_a(r)) and
w_1 = 1/(2 P_a(r)). For alpha = 2 beta the map's Jacobian is close to nilpotent, so its speed is
set by the terms k >= 3, and it slows down as alpha/(2 beta) moves from 1. A real-number model of
the three passes and of the iteration (300 loops, alpha 1.94 to 2.06, beta 0.96 to 1.04, loop
offset up to 4 mV, a scratch script of 2026-12-21 that is not part of the project) gave:

* the map that the logic iterates, in real numbers: 10 rounds on average, 15 in nine loops of
  ten, 22 at most (beyond the 12 that the logic allows). By alpha/(2 beta) from 1: 5.9 rounds
  within 0.5%, 7.2 from 0.5 to 1%, 8.9 from 1 to 2% and 12.7 from 2 to 5%. The circuit at ss_hot
  sits at 1.1% (alpha 1.9925, beta 1.0076) and took 8 rounds; the logic's own sweep keeps alpha
  within 0.2% of 2 beta, which is why it needs only 4 to 5;
* a Newton step on P_b(r) = 1 with the slope replaced by 2 - D, D = sum (k-1) b_k r^(k-1):
  3.2 rounds on average and 4 at most, with D between 0.86 and 1.12. D needs one more
  accumulator (12 P_b minus the sum of the running P_b), and a round keeps its 12 term cycles and
  two multiplier cycles, so about 50 gated cycles would replace 112.

It is not built, for two reasons found in the same study. The step of r that stands for a
change of 2^-18 in alpha is 4 LSB of the 22-bit words, while the truncated products put several
LSB of error into P_b that change from one r to the next, so the Newton step would meet the same
cycles as the present map (note on the iteration's limit cycle); it needs wider words. And a new
iteration has to be run again on transistors at every corner before it can replace the one that
the runs in the README measured.

Every whole-converter run in CI
-------------------------------

With the ten calibration-only runs in CI as well, the CI run of 2026-12-21 on a clone with the
circuit and benches of this commit (``.ci/run``, eight runs at a time on eight cores, about 9 ms
an iteration) took 64 to 71 minutes of CPU for a converter run (436,277 to 479,274 Newton
iterations), 57 for the sine run and 23 to 30 for a calibration-only run that committed: about
575 CPU minutes for the fifteen, against the 300 of the plan, and 92 minutes for all of
``.ci/run``. None of the three attempts above changed the count of points enough, so the cost
rows stay in ``signoff/pending``.

A gated cycle takes 238 to 252 accepted points, of which at least 167 come from the largest step
of 2 ns alone (333 ns a cycle). That step was set because long steps that landed just before a
clock edge stopped the runs; the clock's corner at the logic's threshold (note on the
converter's time step) let sample 3 run through the clock edge where it had stopped, so a longer
largest step is the next thing to run at every corner. No run has tried it yet.
