Drawn OTA: CMFB clock coupled into VCTL2
========================================

What was seen
-------------

With the settling bench that steps both D = +1 and D = 0 through the MDAC's own switches, the
extracted cells missed the 70 ns limit in ``signoff run signoff/mdac_core.toml`` (run of
2026-12-21). The D = 0 record at tt settled in 138.5 ns. At ff_hot the D = +1 record took 107 ns
and the D = 0 record never settled within the run. The schematic met the limit on the same bench
(35.8 ns at tt, 27.4 ns at ff_hot).

A probe run of the extracted tt deck showed the output common mode falling by 140 mV over the
150 ns of the flip-around phase, with VCTL2, the summing nodes and the Cs bottom plates following
it. VCTL2 already sat 22 mV high in the hold phase. The differential output moved by about 0.5%
of that common-mode drift.

Cause
-----

The VCTL2 track below the switch row lay next to the CMBB track along the whole width of the
cell, and their risers stood side by side. The extraction gave 10.3 fF from CMBB to VCTL2, so
each CMBB edge kicked VCTL2, and with it the output common mode, by about 20 mV. In the D = 0
case the Cs bottom plates are shorted and float, so the summing nodes follow the output common
mode and that mode recovers with a time constant of about 130 ns. Runs of the same deck with
parts of the wiring removed confirmed it: without the 8 capacitors from VCTL1 and VCTL2 to the
CMFB clocks and PD, the D = 0 output settled within 40 ns. Without the other 48 wiring
capacitors on VCTL1 and VCTL2 it still drifted.

Fix
---

The tracks and risers are reordered so that VCTL1 and VCTL2 lie between bias or supply nets, with
an empty slot on each side, and never next to CMA, CMB, CMBB or PD. SB2 and SB4 now take their
sources up, so VCTL1 and VCTL2 leave the channel below the switch row, and the capacitor columns
hold C1A and C1 lowest, which shortens their risers. CMBB to VCTL2 fell from 10.3 fF to 0.4 fF,
and the wiring on VCTL1 and VCTL2 from 68 fF to 42 and 37 fF.

A first reordering alone brought the run to 58.0, 63.9, 69.0 and 57.2 ns at tt, ss_hot, ss_cold
and ff_hot. With the whole fix the run of the same day gave 43.3, 49.7, 57.3 and 37.9 ns, all
from the D = 0 record. That record is still slower than on the schematic (23.7 to 48.1 ns). The
remaining wiring on VCTL1 and VCTL2 is the likely cause, since the probe run that kept it and
dropped only the clock couplings also settled about 15 ns later than the schematic.
