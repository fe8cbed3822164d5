Converter bench input ran away after its last level
===================================================

What was seen
-------------

The full converter run at ss_hot of 2026-12-21 (``signoff sim benches/long_runs.toml converter
--corner ss_hot``) converted the first six DC levels right (codes 584, 22, 863, 300, 1002 and
440) and then gave 41 and 1015 for +0.205 V and -0.34 V, and 0 for the first code after the
wake. The DC transfer script stopped with "the input moved by -6.37 V while conversion at
83049.687 ns sampled it", and the wake script found no code near the steady state.

Cause
-----

The bench places the levels and PD on a ``pwl()`` of the time since the commit, in B-sources.
ngspice's ``pwl()`` does not hold its last value beyond the table: it carries on with the slope
of the last segment, which for a 1 ns step of a level is hundreds of volts a microsecond. The
input and PD ran away as soon as the time passed the last step.

Fix
---

Each table now ends on a flat segment at 1000 us after the commit, far beyond the end of any
run. The DC transfer script's check that the input stands still through each sample cycle is
what caught it.
