Whole converter stopped with "timestep too small"
=================================================

What was seen
-------------

With the faster simulator settings (reltol 1e-3, xtrtol 7), the whole-converter deck at tt
stopped with "Timestep too small ... cause unrecorded" part way through calibration: at
14.55 us with trapezoidal integration and at 12.39 us with Gear (``signoff sim
signoff/donacyc.toml dc_transfer --corner tt``). With trapezoidal integration and the default
trtol of 1 it stopped at 6.39 us. Gear at reltol 1e-3 also stopped at 18 ns, during a 50 ns
supply ramp. Each stop came within a few nanoseconds of a clock edge, where the phase
generator, the drivers and the comparators switch together.

Cause
-----

Newton failed to converge at any time step near those edges. The deck holds many nodes that
sit between open switches and have no DC path, and with the looser tolerance the solver could
not recover once it had cut the step. The fault is numerical, not in the circuit: the same
cycles ran through with reltol 1e-4.

Fix
---

The supplies and references ramp in 150 ns instead of 50 ns. Four settings were run side by
side for 20 us from the same deck: Gear with gmin 1e-10 stopped at 10.55 us, Gear with xtrtol 3
at 6.56 us, and trapezoidal integration with gmin 1e-10 ran through in 3 min 28 s. That run
still calibrated wrongly: CAL_ERR came after the first round of the iteration. The held output
after the forced D_1 = 0 of pass 0 was -0.256 V instead of +0.244 V, because the DAC had taken
the comparator's decision. The retiming latches of the phase generator lost their state each
time their gate closed (RUN's latch followed its gate), so FORCE_R fell half a cycle early. The
same kit latch held its state alone, and in the same deck at reltol 1e-4. With xtrtol 3 and
reltol 1e-3 the latches held for 3 us, but the full runs then stopped with "timestep too small"
at 15.4 us (DC transfer) and 1.9 us (alpha, at node vrefp).

Every failure so far had come with reltol 1e-3, so the whole-converter decks now run at reltol
1e-4 with Gear, xtrtol 7 and no extra gmin. The full runs at tt of alpha, power, wake and sine
ran through. The DC transfer run still stopped at 80.6 us with "timestep too small", after the
eight calibrated conversions that it needs but before it wrote its waveforms, so the bench
printed no figure. This failure is open. Runs at reltol 1e-4 with the default trtol of 1 never
stopped here, at about 1.5 times the cost, and are the next setting to try.

Rebuilt phase generator
-----------------------

The stops came back, more often, once the phase generator was rebuilt to cut the cost (note on
the simulation cost). Short runs of the calibration-only deck (the first 6 to 12 us, build/exp
runs of 2026-12-21) stopped at the start of a rising CLK ramp, at the corner of the clock
source, or up to 0.3 ns after it, at 2.38, 3.38, 7.38, 8.05, 9.38, 11.05 and 14.38 us
depending on the settings and the corner. ngspice named a node twice (``vrefp``) and otherwise
reported "cause unrecorded", which it prints when the time step has been cut by the truncation
error or by a co-simulation's request rather than by a failed Newton iteration.

What the runs showed:

* The first-cut deck ran the same 6 us through with the settings under which the rebuilt one
  stopped (reltol 1e-3, xtrtol 15, a 50 ns maximum step), so the rebuilt phase generator made the
  stops more likely.
* The rebuilt generator let p2 fall at once with CLK through an AND of the RC-delayed and the
  undelayed signal. With p2 taken from the RC node through two inverters again, so that both
  of its edges are delayed, the same run went through 6 us at tt, ss_hot and ff_hot.
* Moving the logic's output delay from 1 ns to 1.1234 ns, or the input bridge's delay from 10 ps
  to 1 ps, also let the stopped run through, and taking the logic's clock from the buffered
  clock instead of the pin made it stop earlier. The stops follow the timing of the logic's
  events against the clock source's corners as much as the circuit.
* KLU instead of Sparse did not prevent them (stops at 8.05 and 11.05 us at tt).
* At reltol 1e-3 the slow corners stopped during the supply ramp (42 to 104 ns), with or without
  a running clock, so reltol 1e-3 is not used.
* The cap_cmim model's 55 mohm series resistor was ruled out: a copy of the deck without it took
  the same points and iterations.

* At reltol 1e-3 the kit latch that retimes FORCE lost its state in one 0.6 ns step across a
  clock edge with its gate closed (ff_hot), so the DAC took the comparator's decision at the end
  of a forced cycle and pass 0's first residue came out at 0.193 V instead of 0.247 V. The same
  edge at reltol 1e-4 kept the latch's state. Looser settings are therefore not only fragile but
  wrong here.
* With the logic's output delay at 5 ns the tt run at reltol 1e-3 passed the edge where it had
  stopped, but the slow corners still stopped in the supply ramp at the same instants, so that
  stop does not come from the co-simulation.

The whole-converter decks therefore keep reltol 1e-4, Gear and xtrtol 7, and p2 takes both of
its edges from the RC delay. With these settings the full runs of 2026-12-21 (README) went
through at ss_hot, ss_cold and ff_hot, and stopped at tt: the converter bench at 15.88 us and
the sine bench at 57.55 us, each 0.2 to 0.4 ns after a falling CLK corner, "cause unrecorded".
The cause is not found: the stops sit at the clock source's corners and move with the
co-simulation's delays, which points at the timing of the logic's events against the analog
steps, but no run has shown it directly. This failure is open and listed in
``signoff/pending``.
