Capacitor pair: floating dummy units
====================================

What was seen
-------------

In the first drawn capacitor pair, each dummy unit of the outer ring had its plates shorted
together and joined nothing else. The settling bench on the extracted cells (``signoff run
signoff/mdac_core.toml``, runs of 2026-12-21) still met its limit at every corner, but ngspice
found no operating point. Its log at tt reads "singular matrix: check node
xcap.net_n6_84_11_78_m5", gmin stepping failed, and the run started from the transient
fallback, which signoff reports as "an operating point converged only by ngspice's transient
fallback, so a node may float or be unsettled".

Cause
-----

A dummy's plates reach the rest of the circuit only through wiring capacitance, so its node has
no DC path. The cell has no ground port to tie them to.

Fix
---

The dummies of each half are joined by Metal5 straps along the outer column and the outer rows
and taken to the Cs bottom plate of that half (CSP or CSN), which the DAC drives. Shorted, they
add no device, so LVS still matches 16 devices. The next run of the same day found its operating
point by gmin stepping at every corner, without the transient fallback, and the note was gone.
The ring adds about 30 fF to each Cs bottom plate.
