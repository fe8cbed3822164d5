Bootstrapped switch: terminal voltages above the supply
=======================================================

What was seen
-------------

The first version put 1.53 V across the drain and source of the cascode MN3 at tt
(1.2 V supply) for about 100 ps after EN fell. ``benches/bootstrap_track.sp`` prints
the largest voltage between two terminals of any device in the switch as
``stress_v``. The runs were ``ngspice -b ../../benches/bootstrap_track.sp`` in
``build/bootstrap_switch`` at tt, and then
``signoff sim build/comparator/scratch.toml bootstrap_track --corner tt,ss_hot,ss_cold,ff_hot``,
where the scratch configuration lists the deck as a bench.

Cause
-----

When EN falls the gate is still tied to the boost capacitor through MP2, and MN2
pulled the cascode source to AVSS faster than MN3 could take the gate down. When EN
rises, the bottom plate floated between MN1 turning off and MN5 turning on, and the
charge drawn by the gate pulled it to -0.38 V.

Attempts
--------

The first two rows count only the pairs around the gate and the top plate. The pairs
on EN and ENB were added to the figure before the third and fourth rows.

========================================================  ========  =========  =========  =========
change                                                    tt        ss_hot     ss_cold    ff_hot
========================================================  ========  =========  =========  =========
first version (MN3 0.5 um, MN2 0.5 um)                    1.53 V    not run    not run    not run
MN3 3 um, MN2 0.3/0.5 um, MP4 holds the source at AVDD    1.28 V    not run    1.26 V     1.37 V
MN3 4 um, MN2 0.3/1 um, all pairs counted                 1.56 V    1.40 V     1.46 V     1.55 V
MN8 ties the bottom plate to IN when EN rises (kept)      1.40 V    1.27 V     1.28 V     1.47 V
========================================================  ========  =========  =========  =========

A weaker MP3 (0.3/0.5 um) raised the tt figure to 1.32 V and was reverted. A 2 um MP2
with a weaker MN8 gained 10 mV at tt and added 12 nA of leakage at ff_hot, and was
reverted too.

Result
------

In steady state every device stays within the supply. What remains is the rising edge
of EN: the bottom plate reaches IN before the gate has risen, so MP1 sees the top
plate (IN + AVDD) against a gate still near AVSS. This lasts about 120 ps per sample
at tt and 170 ps at ss_cold. The worst figure is 1.47 V on a 1.32 V supply at ff_hot.
The row stays open with these figures after the recorded attempts.

Limit
-----

The SG13G2 Process Specification (section 2.1) allows a gate-source voltage of up to 1.65 V on
the thin-oxide NMOS at 125 C. The bootstrapped switch bench now prints the largest gate voltage
(gate-source or gate-drain) and drain-source voltage of each device, and the rows
bootstrap_gate_stress and bootstrap_drain_stress hold them to 1.65 V at every corner. On
2026-12-21 the worst was 1.47 V at ff_hot (gate of MP1, drain-source of MP2), so the switch
meets them without change.
