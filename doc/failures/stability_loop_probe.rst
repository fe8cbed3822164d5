OTA hold loop margin read with a flipped current ratio and stand-in loads
=========================================================================

What was seen
-------------

On the circuit of 2026-12-21 the stability bench printed a differential-loop margin of 89.4,
89.0, 83.6 and 91.3 degrees at tt, ss_hot, ss_cold and ff_hot, and the row stability was met.
Those figures were wrong. With the bench corrected (below), the same circuit gave these margins
in its two phases, with the core's own MDAC and sub-ADC as loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - hold: margin (deg), unity (MHz)
     - flip-around, D = 0: margin (deg), unity (MHz)
   * - tt
     - 59.4, 41.5
     - 72.3, 25.8
   * - ss_hot
     - 60.5, 32.0
     - 72.9, 19.7
   * - ss_cold
     - 48.1, 30.4
     - 73.1, 19.1
   * - ff_hot
     - 61.1, 52.0
     - 73.5, 32.4

The row was missed in hold at ss_cold and tt. The tt and ss_cold hold figures are from
``signoff sim signoff/donacyc.toml stability`` runs of 2026-12-22 (59.41 and 48.08 degrees); the
table is from scratch copies of the ss_cold run deck that keep only the four differential copies,
with the corner's model sections put in, which gave 59.45 and 48.13 degrees at those corners.

Causes
------

The bench
~~~~~~~~~

- **The current ratio had its sign flipped.** The bench combined Tian's two injections with
  ``ti = -(1 - ib) / ib``. The current goes into the driver side, and ib is the part that flows
  through the probe into the load, so the ratio is ``(1 - ib) / ib``. A loop of gain -10 behind
  1 kohm into 1 kohm, whose return ratio is 5, reads as -61 with the flipped sign. Nothing tested
  the combination.
- **The loads were stand-ins:** transmission gates of fixed size, Ch, Cs and Cf, and gate
  capacitors for the comparators. The core's MDAC puts its own Ch output gate (8u/16u) in the
  hold loop, with the calibration and input switches on Ch's bottom plate. A scratch copy at
  ss_cold without the sub-ADC gave 48.0 degrees in hold, so the comparators cost almost nothing.
- **The copies shared their sources.** Once the real loads were in, every copy of the loop took
  VREFP, VREFN, mid-supply and its static controls from one set of 50 ohm sources and kit-cell
  drivers, so the common-mode injections of the other copies reached the differential copies.
  The hold loop's phase at 1 kHz then read 152 degrees, where a copy on its own reads 5.
- **The margin hung on the sweep's first point.** It was 180 degrees plus the unwrapped phase at
  the crossing. The first-stage CMFB loop's ratio r / (1 - r) is ill-conditioned at 1 kHz, where
  its loop gain is about 60, and with the real loads it started at 179 degrees, which read as a
  margin of 475 degrees.

The circuit
~~~~~~~~~~~

The OTA's compensation and the Ch output gate had been sized against the inflated margins:

- **The zero resistor RZ** (1.1 kohm) left the Miller zero where it gave the hold loop little
  phase: lengthening it alone raised the hold margin at ss_cold by 9 to 24 degrees (attempts
  below).
- **The Ch output gate's 8u NMOS** carries the feedback current near mid-rail at ss_cold, where
  both halves are barely on. It costs about 8 degrees there and none at tt.

Fix
---

**Bench.** ``benches/loop_probe.sp`` holds the probe and the combination, ``loop_return``, and the
margin, ``loop_margin``. The margin takes the phase at the crossing within one turn below zero,
so a start a turn away drops out. ``tests/test_loop_probe.tcl`` runs known loops through them:

- a return ratio of 5, of 5 / (1 + j) at its pole, and of 2.5 with a stronger driver;
- the crossing at 4.899 MHz with 101.54 degrees of margin;
- copies with the ratio's sign flipped or doubled, or the voltage ratio inverted, all fail.

The hold and flip-around copies are loaded with ``mdac`` and ``sub_adc`` in the switch state of
each phase. Each copy makes its own 50 ohm sources and drivers.

**Circuit.**

- **RZ is now 2.4 kohm** (rppd 1u by 9u), which puts a left-half-plane zero near the hold crossing.
  The OTA layout draws the longer resistor, and DRC and LVS pass.
- **The Ch output gate's PMOS is now 20u** (NMOS 8u). Its margin at ss_cold is small, but a wider
  PMOS moves the OTA input common mode back in the first hold when the input common mode is
  off, and that shift had grown with RZ (below).

Attempts
--------

Each attempt below is a scratch copy of the run decks with the extracted OTA's netlist edited. The
copies hold the four differential copies (stability) or the whole settling deck (settling).

.. list-table::
   :header-rows: 1

   * - Change
     - hold margin at ss_cold (deg)
     - settling at ss_cold (ns)
     - settling at tt (ns)
     - input common-mode shift, tt, input 50 mV low (mV)
   * - none
     - 48.1
     - 57.2
     - 43.1
     - 47.2
   * - RZ 1u by 6u
     - 56.8
     - 59.1
     - not run
     - not run
   * - RZ 1u by 8u
     - 64.9 (tt 78.0)
     - 63.9
     - not run
     - 48.0
   * - RZ 1u by 10u
     - 72.2 (tt 85.9)
     - not run
     - 53.4
     - not run
   * - Cc 36 um square (1.94 pF)
     - 55.4, flip-around unity 14.2 MHz
     - not run
     - not run
     - not run
   * - Ch output gate 16u/32u
     - 56.0
     - 82.6 (the D = 0 step)
     - not run
     - not run
   * - Ch output gate 8u/32u
     - not run
     - 77.4 (the D = 0 step)
     - not run
     - not run
   * - Ch output gate 16u/16u
     - 56.9
     - 56.9
     - not run
     - 51.4
   * - Ch top-plate gate to the summing node 8u
     - 48.4
     - not run
     - not run
     - not run
   * - RZ 7u, Ch output gate 16u/16u
     - 70.3 (tt 74.1)
     - 60.3
     - 44.7
     - 51.7
   * - RZ 8u, Ch output gate 6u/16u
     - 58.8
     - not run
     - not run
     - 47.2
   * - RZ 8u, Ch output gate 8u/20u
     - 62.4
     - 63.5
     - not run
     - 47.1
   * - RZ 8u, Ch output gate 8u/24u
     - 61.6
     - not run
     - not run
     - 46.8
   * - RZ 8u, Ch output gate 12u/8u
     - 71.8
     - not run
     - not run
     - not run
   * - RZ 9u, Ch output gate 8u/20u
     - 66.1 (tt 81.7)
     - 66.9
     - 50.6
     - 47.2

A larger RZ slows the 0.5 V step of D = +1: its error falls with a time constant of about 7 ns
at 8u, against about 4 ns at 4u (settling records at ss_cold), as expected of a closed-loop
pole that the lower zero pulls down. A wider PMOS in the Ch output gate adds a tail of about 25 ns to the
D = 0 step at ss_cold at 32u, and costs hold margin there from 20u on. A wider NMOS gives hold
margin at ss_cold but moves the OTA input common mode further in the first hold when the input
common mode is 50 mV low (the miss crossing_input_cm), and a wider PMOS moves it back. RZ 7u with
a 16u/16u gate, the first choice, gave 51.7 mV there against 47.2 before, so it was dropped. RZ 9u
with an 8u/20u gate keeps the hold margin above the plan's 65 degrees at every corner, settling
within 67 ns and the shift at 47.2 mV (66.1 mV at ss_cold, 66.7 before).

The shift figures are from scratch copies of the sampling_cm run folders of ``make crossings`` at
tt_cm_low and ss_cold_cm_low, on the schematic OTA with its RZ edited.

Two more failures of this session, each mended before the commit:

- **The operating point at tt.** On the final circuit the bench's operating point at tt failed
  the direct solve, gmin stepping and source stepping, and its transient fallback had not ended
  after 20 minutes. Cause: the default limit of 100 Newton iterations a step with eleven copies of
  the core's loads. Fix: ``itl1=1000`` in the bench, with which gmin stepping finished within 2
  minutes; the figures at ss_cold, ss_hot and ff_hot were the same with and without it.
- **The start-up bench lost its gate.** Taking the stand-in loads out of ``benches/parts.sp`` also
  took the transmission gate that ``benches/startup.sp`` uses, and its first crossing run stopped
  with "unknown subckt". The gate is back in ``benches/parts.sp``.

At the crossing of the slow process at -40 C with the passives at bcs the hold loop has 59.2
degrees on the schematic OTA (``make crossings`` of 2026-12-22), which stays open in
``signoff/pending`` as crossing_stability; the circuit before had 44.1 degrees there.
