Whole converter stopped with "timestep too small"
=================================================

What was seen
-------------

The whole-converter runs stopped now and then with "timestep too small" at an event of the
co-simulation. In the CI run of 2026-12-21, mismatch sample 6 of the calibration-only bench
stopped at 15.896 us with "trouble with node clk", in the last cycle of pass n.

Cause
-----

Every stop came at a clock edge that the logic's input bridge sees, or in a ramp of the
logic's outputs. Two of them were run again by hand from copies of their run folders, with every
node saved, ``set ngdebug``, and a debugger on the PSP103 evaluation (runs of 2026-12-21):
mismatch sample 6 with the outputs straight from the bridge and a 2 ns largest step, and
mismatch sample 2 with kit buffers and a 10 ns largest step. Both stopped as in their own runs,
and both fail the same way:

1. Newton diverges on a trial step that carries a switching event. In sample 6 the step is
   0.165 ns inside the 1 ns ideal ramp of RUN, CALSEL and CALNEG, which drives the gates of the
   retiming latch and the drivers straight from the bridge; a node inside the RUN latch reaches
   2980 V. In sample 2 a single 1 ns step carries the whole rising clock edge.
2. The PSP103 model, loaded through OSDI, has no voltage limiting. After about 100 iterations a
   square root in the model takes a slightly negative argument, and the whole solution becomes
   NaN ("node vrefp is nan" with ``set ngdebug``).
3. ngspice retries with an eighth of the step but starts from the last Newton iterate, not from
   the last accepted point, so every retry starts from NaN and fails, down to the smallest step.
   The node that the message names is stale: it says nothing about where the fault is.

No d_cosim event fell inside the failing steps, so the logic's inability to take back a step
played no part in these two stops.

Fix
---

Each output of the logic now drives its node through an sg13g2_buf_1 on DVDD, as the
logic's own output cells would, so no ideal ramp drives a gate. The largest time step is 5 ns,
which keeps a single step from carrying a whole clock edge. The retry from a NaN iterate and
the unguarded square root are in ngspice and the kit's model, not in the project. If a run
stops again, ``set ngdebug`` in a copy of its run folder tells this failure from others: it
prints "node ... is nan" just before the stop.

Attempts
--------

Each line gives the run that made its figure (runs of 2026-12-21).

* reltol 1e-3 (``signoff sim`` dc_transfer at tt): stops at 12.39 and 14.55 us and in the supply
  ramp at the slow corners, and a kit latch lost its state. reltol 1e-4 is kept.
* p2 from its RC delay on both edges (build/exp, first 6 us): the stops at 2.38 to 14.38 us
  went away at tt, ss_hot and ff_hot.
* Largest step 2 ns instead of 10 ns (smooth-clock deck, 4 us): every 10 ns variant stopped
  within 4 us, 3 ns and 1 ns ran through.
* Logic output delay 12 ns instead of 1 ns (CI runs): 14 of 15 whole-converter runs through.
* Logic output ramps of 1 ns instead of 0.2 ns (build/dbg, sample 10 to 2.2 us): through.
* Clock with a corner at half the supply (build/dbg, sample 3 to 2.6 us): through, where the
  plain pulse stopped at 2.55038 us.
* Kit buffer between bridge and node (sample 6 by hand, 2 ns, to 17 us): through, 21,896
  points, and 2 kohm in its place ran past the stop too (to 16.3 us). The held residues moved
  by at most 0.0022 LSB referred to the first residue (``scripts/residues.tcl``).
* Largest step 10 ns (by hand): sample 6 ran to its commit and ss_cold to 17 us, within
  0.0019 LSB of 2 ns. Sample 2 stopped at 15.7165 us, on the corner where a rising CLK ramp
  starts, right after a 9.57 ns step.
* Largest step 5 ns (by hand, to the commit): samples 2, 3, 6, 8 and 10 at tt and ss_cold went
  through. With the circuit of that time pass n at ss_cold moved by 0.15 LSB against 2 ns,
  because its first residue took 0.3% of the output that pass 1 left behind. With the
  calibration gates widened and the VCMI divider halved (note on the sampling gain at
  ss_cold), 5 ns against 2 ns moved the held residues by at most 0.0007 LSB at every corner
  (nominal models, by hand to the end of pass n from ``signoff sim`` run folders). Every
  whole-converter run of the ``signoff sim`` runs of 2026-12-21 went through with 5 ns.
* Sampling gain bench (block deck of the analog core, mode bits from 50 ohm sources): with a
  longer largest step and 0.2 ns mode-bit edges, as the phase_gen bench has, its first run at tt
  stopped at 2.383 us ("trouble with node vrefp"); with a 2 ns step and 1 ns edges it ran
  through at every corner
  (``signoff sim`` runs of 2026-12-21).
