Two co-simulations in one converter run
=======================================

What was seen
-------------

The converter bench was first sequenced by a second d_cosim instance beside the logic's: a small
SystemVerilog module that stepped the DC level after each calibrated sample, drove PD and ended
the run. Compiled for Icarus, the second instance failed at start-up with "This VVP simulation
has already run and can not be reused". Compiled with Verilator (``ngspice vlnggen``), it ran
alone in a small deck, but beside the logic's Icarus instance ngspice crashed (exit code -11)
right after "Duplicate value 1 in cm_irreversible()", whichever instance came first in the deck
(plain ngspice runs in /tmp, 2026-12-21).

Cause
-----

ngspice's Icarus interface hosts one VVP simulation a process, and an Icarus and a Verilator
co-simulation do not run side by side in one ngspice process here.

Fix
---

The benches keep one co-simulation, the logic's. They place everything on the logic's own
schedule instead: a bench-side capacitor charged at 1 V a microsecond while READY is high gives
the time since the commit, and the DC levels, PD and the end of each run are piecewise-linear
functions of it. The schedule after a commit is fixed (three warm-up cycles, then 12-cycle
conversions), so each level steps 20 ns after its conversion's sample cycle has ended. The DC
transfer script checks that the input stood still through every sample cycle that it uses.
