Calibration iteration cycling between two sets
==============================================

Seen
----

With one Newton step for r in each round instead of two, the first calibration of
``donacyc_logic_tb`` (alpha 1.95, beta 0.98, 2 mV of loop offset) did not commit. From round 6
on, alpha/2 alternated between two values 18 LSB apart and r between two values 18 LSB apart,
so no round changed by less than the 2^-18 step, and the logic set CAL_ERR after 12 rounds.

The sweep of ``donacyc_iteration_tb`` (288 loops, CAL_AVG 0) shows the same cycles with the
two Newton steps and the multiplier of the earlier engine: 21 loops ended in CAL_ERR where the
iteration in real numbers commits, most with alpha 2.0 and beta 0.998 or 1.001.

Cause
-----

Near the fixed point the map moves alpha by about twice any error in r and beta by the same
amount, and the beta path cancels the alpha path only one round later. Rounding errors of a few
LSB in r and in the weights therefore come back as changes of 10 to 20 LSB in alpha/2, against
a convergence step of 8 LSB. The multiplier kept the product columns from 2^-22 up and read up
to 21 LSB low, so its errors alone reached the step. One Newton step a round carries the error
of r into the next round, and the iteration locked into a cycle of two sets.

Fix
---

The multiplier keeps two columns below the result, from 2^-20 up, and now reads less than
6 LSB low. ``make synth`` reports 3884 cells. With one Newton step a round the first case of
``donacyc_logic_tb`` commits after 7 rounds, and the sweep of ``donacyc_iteration_tb`` ends in
CAL_ERR for 18 loops that the iteration in real numbers commits. The testbench lists them as
misses. They remain open: the 22 fraction bits leave too little room below the 2^-18 step,
and removing them needs wider words or a convergence test on more than one round.
