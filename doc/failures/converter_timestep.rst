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
logic's outputs. d_cosim cannot take back the logic when ngspice rejects a step.

Sample 6 was run again by hand from a run folder of ``signoff sim signoff/donacyc.toml alpha``,
with the circuit of that CI run, and stopped at the same point after 20,903 accepted points.
RUN, CALSEL and CALNEG fell together, 12 ns after the falling CLK edge, driven straight from
the dac_bridge. The last accepted point was 0.49 ns into their 1 ns ramp, with all three at
0.618 V, and every step that would have carried them through half the supply failed. Nothing
else moved, and clk sat at 0 V, so the node that ngspice names does not locate the fault. Why
Newton fails inside the ideal ramp was not found.

Fix
---

Each output of the logic now drives its node through an sg13g2_buf_1 on DVDD, as the
logic's own output cells would. The largest time step is 5 ns.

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
* Largest step 5 ns (by hand, to the commit): samples 2, 3, 6, 8 and 10 at tt and the ss_cold
  run went through. Against 2 ns the held residues moved by at most 0.0011 LSB at tt. At
  ss_cold pass 0 and pass 1 moved by 0.0002 and 0.0059 LSB, and pass n by 0.15 LSB, because its
  first residue takes about 0.3% of a 47 mV difference in the output that pass 1 left behind;
  1 ns against 2 ns moved that residue by 0.037 LSB the same way. With the calibration gates
  widened and the VCMI divider halved (note on the sampling gain at ss_cold), the same pair at
  ss_cold, nominal models, run by hand to the end of pass n from a run folder of ``signoff sim``
  alpha, moved by at most 0.0007 LSB.
