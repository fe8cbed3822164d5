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

Largest time step
-----------------

A run with a smooth clock showed where the stops come from. With the bench clock made a tanh
of a sine (no corners, edges of about 1 ns), the calibration-only deck at tt stopped within
4 us in every variant tried (``signoff sim`` runs of 2026-12-21, each to 4 us, the first 10
cycles):

* with the logic's output delay at 1 ns: at 1.874 us; at 12 ns: at 2.382 us;
* with the bridges' thresholds at 0.3 and 0.7 of the supply instead of half: at 1.548 us;
* with rshunt 1e12: at 2.381 us, "trouble with node vrefp";
* with itl4 200: at 2.714 us;
* with 10 pF on each reference and calibration input: at 1.212 us.

Each stop came 1.5 to 9 ns before a clock edge, right after the solver had grown its step to
4 or 8 ns across a quiet stretch. The step that would have crossed the edge failed, and every
shorter step from that point failed too, down to 1e-20 s. The saved nodes showed nothing
moving fast at the last accepted point. ngspice calls the co-simulation and the bridges after
every Newton solution of a step, whether or not the step is kept, and d_cosim cannot take back
a step of the logic, so a failed long step across a clock edge may leave the two simulators
apart; no run has shown that directly.

With the largest step held at 3 ns or 1 ns (the tran step), the same smooth-clock deck ran the
4 us through. With the bench's pulse clock, whose corners already cut the step at each edge,
the largest step costs Newton iterations over the first 4 us at tt: 18,063 at 10 ns, 20,924 at
2 ns (16% more) and 25,213 at 1 ns (40% more). The rejected points stay at about 1,150 in each.

The whole-converter decks (converter, sine, alpha and the demonstration) now take a largest step
of 2 ns.

The 2 ns step alone was not enough. In the first full runs with it (``signoff sim
signoff/donacyc.toml alpha --corner tt --samples 10``, 2026-12-21), mismatch sample 8 stopped at
3.217 us, 0.3 ns into a falling CLK ramp: the steps were 0.1 and 0.2 ns from the ramp's corner,
and the step that would have carried CLK through half the supply, where the input bridge hands
the edge to the logic, failed at every length. The same sample ran past that point with the
logic's output delay at 12 ns, with the input bridge's delay at 100 ps instead of 10 ps, and
with KLU (each to 4 us, from the same run folder).

d_cosim cannot take back a step of the logic. Where the logic's output comes more than its
``delay`` after the input event that made it, d_cosim cuts the analog step back to a third of
``delay`` after the event instead (its source, read for this note). With a 1 ns delay and analog
steps of up to 2 ns (10 ns before) that cut can come at any clock edge.
The macro's logic now has an output delay of 12 ns, longer than any step of the benches, so
d_cosim never has to cut a step. The mode bits then change 12 ns after the falling edge instead
of 1 ns, still 150 ns before the phase generator's latches open, and CODE, VALID and READY 12 ns
after the rising edge.

With both, the largest step of 2 ns and the output delay of 12 ns, fourteen of the fifteen
whole-converter runs of 2026-12-21 ran through (``signoff sim signoff/donacyc.toml``: the
converter at tt, ss_hot, ss_cold and ff_hot, the sine at tt and nine of the ten calibration-only
mismatch samples). Sample 10 stopped at 1.896 us with "trouble with node xadc.xcore.pda", 12.5 ns
after a falling clock edge, in the 0.2 ns ramp of the logic's outputs that the 12 ns delay put
there. Both stops of the day came at an event of the co-simulation, one at its clock input and
one at its outputs, and the cause inside ngspice's mixed-signal stepping is still not found. The
converter and sine benches ran through.

Logic output edges
------------------

Sample 10 was run again from its run folder, cut at 2.2 us (build/dbg runs of 2026-12-21, each
about a minute). It stopped at the same point, 1.89587 us, after 1,857 accepted points. The
clock's falling edge crosses half the supply at 1883.82 ns, so the logic's outputs, 10 ps and
12 ns later, ramp from 1895.83 ns: the last accepted point was 40 ps into the 0.2 ns ramp of
WARM falling and SAMPLE rising at the end of the warm-up, and every shorter step from there
failed. The saved nodes showed the phase generator's p2 delay node still rising and nothing
else moving fast.

* With the logic's output delay at 12.3 ns instead of 12 ns it stopped again in the ramp (1,856
  points), so the stop follows the ramp, not the clock.
* With 1 ns ramps on the logic's outputs instead of 0.2 ns it ran the 2.2 us through.
* With the CMFB change of the note on the calibration input mismatch alone, which moves every
  node slightly from the start, it also ran through, with the 0.2 ns ramps.

The stop therefore needs a 0.2 ns ideal ramp from the logic into the latches at that instant,
and a small change of either the ramp or the circuit removes it; why Newton fails in the ramp
was not found. An ideal source with a 0.2 ns edge is also a stiffer drive than the bench gives
any other input (1 ns edges through 50 ohm), so the logic's outputs now ramp in 1 ns. With the
CMFB change as well, sample 10 ran 9 us through in the same folder, through calibration passes 0
and 1.


Clock corner at the logic's threshold
-------------------------------------

With the CMFB change and the 1 ns logic edges, the first CI-like run (``.ci/run`` on a copy of the
working tree, 2026-12-21, stopped by hand after it) lost mismatch sample 3 of the
calibration-only bench at 2.55038 us, "cause unrecorded". Run again from its folder to 2.6 us
(build/dbg), it stopped at the same point after 2,620 accepted points. The steps had grown from
the falling ramp's corner at 2549.98 ns to 57.6, 115 and 230 ps, ending 0.40 ns into the ramp
with CLK at 0.716 V; the next doubling would have carried CLK through half the supply, where the
logic's input bridge switches and the phase generator's first inverter with it, and every
shorter step from that point failed.

The same deck with the clock as a piecewise-linear wave of the same timing, whose edges have a
corner at half the supply, ran the 2.6 us through (2,828 points). With that corner the step that
crosses the bridge's threshold starts at a breakpoint and is short. A rejected step is the one
case that d_cosim cannot undo, since it has already advanced the logic to the end of that step
(its source, read for this note); that a rejected crossing step made the stop is the reading of
these two runs, and no run has logged the rejected step itself. The benches' clock now has that corner; the macro's CLK pin is
unchanged, and the README says how a testbench of your own should drive it.

With the clock's corner, the CMFB change and the 1 ns logic edges, the CI run of 2026-12-21 on a
clone with the circuit and benches of this commit (``.ci/run``, fifteen whole-converter runs)
ran fourteen of them through, sample 3 included. Mismatch sample 6 of the calibration-only
bench stopped at 15.896 us with "trouble with node clk", in the last cycle of its pass n: 0.37 ns
into the 1 ns ramp of the logic's outputs, which starts 12 ns after the falling clock edge
crosses half the supply (at 15895.83 ns). That is the kind of stop that sample 10 showed with
the 0.2 ns ramps, so the longer ramp did not remove it; one run in fifteen stopped this way
with either ramp, which is too few to tell whether the longer ramp made it rarer. Its cause is not
found; the stop stays in ``signoff/pending``, and with it the mismatch row, whose sample 6 gives
no figure.
