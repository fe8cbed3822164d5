Cs sample gates and the D = 0 short were slow near mid-rail
===========================================================

What was seen
-------------

The settling bench now runs the MDAC's own switches in a hold and a flip-around phase, with
both sub-ADC comparators on the outputs. With the Cs sample gates and the D = 0 short at 2u/4u,
the flip-around after D = 0 took 128.1 ns to settle to 0.05% at ss_cold
(``benches/settling.sp`` on a copy of the MDAC with the old sizes, 2026-12-21), against the
70 ns of the settling row.

Cause
-----

Both switches pass levels near mid-rail, where the NMOS and the PMOS of a gate are both close
to their thresholds at ss_cold. A 2u/4u gate measured up to 49 kohm over the residue range at
ss_cold, a time constant of about 29 ns on Cs for the sample gate and 13 ns on the two Cs in
series for the short. The short sits inside the flip-around loop, so its time constant adds to
the OTA's.

Fix
---

Both are 16u/16u. Wide devices also have the lower threshold, so the gate is at most 4.8 kohm
over the residue range at ss_cold. The settling figure is now 48.1 ns at ss_cold, where the
D = 0 step is the slower one, 3.3 ns behind the D = +1 step. The output reset gates were raised to the
same size for the warm-up (see the note on the VCMO buffer in warm-up).
