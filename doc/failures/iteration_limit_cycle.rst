Calibration iteration cycling between two sets
==============================================

Seen
----

The earlier iteration ran the map alpha/2 <- beta Pa(1/alpha), beta <- beta Pb(1/alpha) with one
Newton step for r a round, and stopped when alpha/2 and beta changed by less than 2^-18. In the
sweep of ``donacyc_iteration_tb`` (288 loops, CAL_AVG 0) 18 loops ended in CAL_ERR after 12
rounds where the same iteration in real numbers committed. From a few rounds on, alpha/2 and r
alternated between two values some 12 to 18 LSB apart, most often with alpha 2.0 and beta 0.998
or 1.001. A model of that map in fixed point, over 300 random loops at each alpha/(2 beta) of
the circuit's own sets (0.977 to 0.989), ended in CAL_ERR in 2 to 4 loops of 300 and took 8 to
10 rounds.

Cause
-----

The map converges linearly, with a factor that grows as alpha/(2 beta) leaves 1, so it needs
many rounds. Near its fixed point it moves alpha by about twice any error in r, and the beta
path cancels that only one round later. Rounding errors of a few LSB in r and in the weights
therefore came back as changes of 10 to 20 LSB in alpha/2, against a convergence step of 8 LSB,
and the truncating multiplier read up to 6 LSB low on top. The 2^-18 test lay inside the
rounding noise of 22 fraction bits, and the map locked into a cycle of two sets.

Fix
---

The engine now solves Pb(r) = 1 by Newton's method with the exact slope D = r Pb'(r), which it
forms from a third running sum in the term cycles. It converges quadratically, so the step near
the root is far below the 2^-17 test. The slope is held at 1/8 or more and the step limited to
2^-5, so that a loop with a small slope at r = 1/2 keeps to the root in the window. The
multiplier rounds its product instead of truncating it.

``make test-logic`` on 2026-12-21 ran the sweep of ``donacyc_iteration_tb`` over alpha 1.9 to
2.1, alpha/(2 beta) 0.95 to 1.05, comparator offsets up to 100 mV and loop offsets up to 2 mV:
1600 loops with CAL_AVG 0 and 320 with CAL_AVG 4 and residue noise. No loop missed a commit
that the iteration in real numbers makes. The mean number of rounds was 2.77 to 2.95 a point,
and no commit took more than 4. A commit took 51 to 54 gated cycles on average with CAL_AVG 0
(71 at most) and 83 to 89 with CAL_AVG 4 (119 at most). The 18 loops that cycled before, run
again as directed cases, commit in 1 to 3 rounds. The committed alpha and beta lay within
3.1e-5 of the exact root of Pb(r) = 1 in every loop. ``make synth`` reports 5350 cells,
against 3884 for the earlier engine.
