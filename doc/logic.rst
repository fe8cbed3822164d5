Donacyc logic
=============

The logic ``donacyc_logic`` runs the converter's cycles, calibrates alpha and beta by forced
decisions and applies them to every conversion. It is synthesisable SystemVerilog in ``rtl/``
and runs beside the transistors through d_cosim (Icarus).

It has three parts. The sequencer (``donacyc_sequencer``) works on the falling edge of CLK and
decides what the next cycle is. The engine (``donacyc_engine``) works on the rising edge. It
takes the decisions, keeps the decision sums of the calibration passes
(``donacyc_coefficients``), runs the iteration and the correction on one shared multiplier
(``donacyc_multiplier``), and holds the committed set. ``donacyc_pkg`` holds the shared
constants.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 3 MHz clock. A cycle runs from one rising edge to the next.
   * - RESET_N
     - in
     - Asynchronous reset, active low. Its release is synchronised on two falling edges and
       requests a calibration.
   * - PD
     - in
     - Power-down, synchronous to CLK, sampled on the falling edge.
   * - CAL
     - in
     - One-cycle request for a calibration, sampled on the falling edge.
   * - CAL_AVG[2:0]
     - in
     - n, for 2^n rounds of the three passes. Values above 4 count as 4. Read when a
       calibration starts.
   * - H, L
     - in
     - Comparator outputs (residue above +Vref/4, above -Vref/4), sampled on the rising edge
       that ends the decision cycle. D = +1 on H, 0 on L alone, -1 on neither.
   * - CODE[9:0]
     - out
     - Calibrated code, offset binary, saturated at 0 and 1023.
   * - VALID
     - out
     - One-cycle strobe with each code.
   * - READY
     - out
     - A committed set exists. High from the first commit until reset.
   * - CAL_ERR
     - out
     - The last calibration did not commit. Cleared by the next commit.
   * - RUN
     - out
     - The phases run in this cycle.
   * - SAMPLE
     - out
     - Sample cycle.
   * - CALSEL
     - out
     - A calibration pass runs, so its sample cycle takes VCAL.
   * - CALNEG
     - out
     - Pass n runs, so its sample cycle takes VCAL crossed.
   * - WARM
     - out
     - Warm-up cycle.
   * - FORCE, FVAL
     - out
     - FORCE: the decision of this cycle is forced to FVAL. FVAL is high through pass 1
       (0 gives D = 0, 1 gives D = +1).

CODE, VALID, READY and CAL_ERR change on the rising edge. The seven mode bits for a cycle
change on the falling edge half a cycle before it starts, and the phase generator retimes
them. CALSEL, CALNEG and FVAL hold through a whole calibration pass: they are read only
in the sample cycle (CALSEL, CALNEG) and the forced cycle (FVAL), which the retimed SAMPLE and
FORCE mark, so they need no latch of their own.

Operation
---------

A conversion takes 12 cycles: a sample cycle, then D_1 to D_11. Conversions follow each other
while READY is high, PD is low and no calibration is due. The engine loads w_1 = beta * r in the
sample cycle, adds D_k * w_k and forms w_(k+1) = w_k * r as each decision arrives. VALID rises
13 cycles after the start of the sample cycle, one cycle after D_11 is sampled, so a new code
comes every 12 cycles.

A calibration runs 2^n rounds of three passes of 14 cycles (pass 0, pass 1, pass n, as in the
Donacyc architecture, section Calibration). Each pass samples VCAL, forces D_1 in its second
cycle and takes D_2 to D_13. The engine keeps two sums for each k: pass 0 minus pass n, and
pass 0 minus pass 1. With a_j and b_j the averaged sums for decision D_(j+1), j = 1 to 12, and
r = 1/alpha, they give three polynomials:

::

   Pa(r) = sum a_j r^j      Pb(r) = sum b_j r^j      D(r) = r Pb'(r) = sum j b_j r^j

Pass 0 minus pass 1 is exactly beta, so the loop's r is the root of Pb(r) = 1, and alpha/2 =
beta Pa(r) gives beta = 1/(2 r Pa(r)). The conversions need only r and w_1 = beta r =
1/(2 Pa(r)), so these are the two registers that a commit writes.

After the last pass RUN falls and the engine runs Newton's method on Pb(r) = 1 from r = 1/2,
r <- r - r (Pb(r) - 1) / D(r), for 8 rounds at most. A round takes 16 cycles when each averaged
decision sum is 0, 1 or 2, as it always is with CAL_AVG = 0:

* 12 term cycles. Each forms w_j = w_(j-1) * r (w_1 = r in the first) and adds a_j * w_j and
  b_j * w_j to the sums A and B in the same cycle. A third sum adds up the running values of
  B, so that D = 13 B minus that sum needs no multiplication by j.
* A slope cycle. D is held at 1/8 or more, a seed of 1/(8D) comes from a table of four
  entries an octave (within 11%), and the multiplier forms D times the seed.
* A reciprocal cycle, one Newton step on the seed. The seed is taken afresh in every round
  because D can move by a third from one round to the next.
* A ratio cycle, |B - 1| / (8D).
* A step cycle, r |B - 1| / D, limited to 2^-5. A step below 2^-17 (2^-15 in alpha) ends
  the iteration, and otherwise r moves by it.

The slope floor and the step limit are there for loops such as alpha 2.096 and beta 1.048 with
comparator offsets of -100 and +100 mV. D at r = 1/2 is then below 0.1 and Pb(r) = 1 has a
second root near alpha 1.86, so a full Newton step would leave the window. A round ends the
calibration with CAL_ERR if A or B leaves 0 to 2 or D reaches 4 (a word could overflow), if
the new r leaves 1/2.5 to 1/1.5, or if it is round 8 and the step is still 2^-17 or more.

The commit takes 7 cycles after the converged round. A window cycle forms A * r and checks
r against 1/2.1 to 1/1.9 (alpha 1.9 to 2.1) and A * r against 1/2.2 to 1/1.8 (beta 0.9 to
1.1). Three pairs of cycles then take Newton steps for w_1 = 1/(2A) from 1 - A/2, and the last
one commits r and w_1. The r of the converged round is committed, not the stepped one, so that
A belongs to it. A set outside the window sets CAL_ERR and the previous set stays. Three
warm-up cycles follow the iteration before the first sample, because the phases and the CMFB
refresh stop while RUN is low.

PD high stops everything from the next cycle: every mode bit is low and a conversion whose
decisions are not complete gives no VALID. PD in the cycle of D_11 drops that conversion, and PD
one cycle later does not. After PD falls, three WARM cycles run and the fourth cycle is a sample
cycle, so the first VALID comes 17 cycles after the release.

.. list-table:: Interlocks
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Result
   * - RESET_N released with PD low
     - Warm-up, then a calibration. Nothing converts before the first commit.
   * - RESET_N released with PD high
     - Nothing runs until PD falls, then warm-up and calibration.
   * - CAL during conversions
     - The conversion in flight finishes with VALID, then pass 0 follows at once.
   * - CAL during PD or the warm-up
     - The calibration starts after the warm-up.
   * - CAL during a calibration
     - Ignored.
   * - PD during a calibration, READY low
     - Nothing is committed, and the calibration runs again after the next warm-up.
   * - PD during a calibration, READY high
     - Nothing is committed, and conversions resume with the kept set after the warm-up.
   * - Failed calibration, READY low
     - The logic waits with RUN low for CAL.

Schedule from reset
-------------------

The table counts cycles from the rising edge before RESET_N is released, with CAL_AVG = 0 and
R rounds of iteration. The commit strobe comes 16R + 7 cycles after the end of pass n.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cycles
     - Activity
   * - 0 to 2
     - Reset synchronisation, RUN low
   * - 3 to 5
     - WARM
   * - 6, 20, 34
     - Sample cycles of pass 0, pass 1 and pass n (each pass takes 14 cycles)
   * - 48 to 55 + 16R
     - Iteration with RUN low, 16R + 8 cycles, commit at the rising edge that starts the last
   * - 56 + 16R to 58 + 16R
     - WARM
   * - 59 + 16R
     - First conversion sample
   * - 72 + 16R
     - First VALID

In ``donacyc_logic_tb`` a loop with alpha 1.95, beta 0.98 and 2 mV of loop offset converges in
3 rounds, so the first VALID comes 120 cycles (40.0 us) after RESET_N release. An ideal loop
has Pb(1/2) = 1 and commits after one round, 23 cycles after pass n. A calibration whose step
is still 2^-17 or more in round 8 ends with CAL_ERR 128 cycles after pass n, with 129 cycles of
RUN low. A window refusal comes 16R + 1 cycles after pass n, and an r out of range ends the
calibration in the step cycle of its round, 16R cycles after pass n.

When CAL_AVG is above 0 and rounds disagree, an averaged sum that is not 0, 1 or 2 takes one
more multiplier cycle for each of its two sums, so a round takes 16 to 40 cycles. The CAL_AVG 4
case of ``donacyc_logic_tb`` (150 uV of residue noise) took 83 cycles with RUN low for 3 rounds.

``donacyc_iteration_tb`` sweeps random loops at eight values of alpha/(2 beta), with alpha
uniform in 1.9 to 2.1, each comparator offset uniform in -100 to +100 mV and the loop offset
uniform in -2 to +2 mV (fixed seeds). With CAL_AVG 4 the loop adds 150 uV of noise to the
sample and to each comparator input, so the 16 rounds of passes differ and many averaged sums
are fractional. The table gives the figures of ``make test-logic`` on 2026-12-21. Rounds and
gated cycles (end of pass n to the commit strobe) are taken over the commits.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 10 10 20 22

   * - CAL_AVG
     - alpha/(2 beta)
     - Loops
     - Commits
     - Misses
     - Rounds, mean / max
     - Cycles, mean / max
   * - 0
     - 0.95
     - 200
     - 191
     - 0
     - 2.77 / 3
     - 51.4 / 55
   * - 0
     - 0.97
     - 200
     - 200
     - 0
     - 2.88 / 3
     - 53.2 / 55
   * - 0
     - 0.98
     - 200
     - 200
     - 0
     - 2.90 / 4
     - 53.4 / 71
   * - 0
     - 0.99
     - 200
     - 200
     - 0
     - 2.85 / 3
     - 52.7 / 55
   * - 0
     - 1.00
     - 200
     - 200
     - 0
     - 2.90 / 4
     - 53.5 / 71
   * - 0
     - 1.01
     - 200
     - 200
     - 0
     - 2.86 / 3
     - 52.8 / 55
   * - 0
     - 1.03
     - 200
     - 200
     - 0
     - 2.86 / 4
     - 52.8 / 71
   * - 0
     - 1.05
     - 200
     - 200
     - 0
     - 2.82 / 3
     - 52.1 / 55
   * - 4
     - 0.95
     - 40
     - 39
     - 0
     - 2.77 / 3
     - 83.4 / 103
   * - 4
     - 0.97
     - 40
     - 40
     - 0
     - 2.95 / 4
     - 88.8 / 119
   * - 4
     - 0.98
     - 40
     - 40
     - 0
     - 2.95 / 3
     - 87.5 / 106
   * - 4
     - 0.99
     - 40
     - 40
     - 0
     - 2.83 / 3
     - 86.2 / 100
   * - 4
     - 1.00
     - 40
     - 40
     - 0
     - 2.85 / 3
     - 84.1 / 103
   * - 4
     - 1.01
     - 40
     - 40
     - 0
     - 2.88 / 3
     - 87.2 / 112
   * - 4
     - 1.03
     - 40
     - 40
     - 0
     - 2.90 / 3
     - 88.6 / 100
   * - 4
     - 1.05
     - 40
     - 40
     - 0
     - 2.88 / 3
     - 85.0 / 103

Every loop that did not commit was refused by the window in the engine and in the iteration in
real numbers alike. Nine have beta above 1.1 (alpha above 2.09 at alpha/(2 beta) = 0.95), and
one has alpha 1.9000, whose root lies at alpha 1.8997, just below the window. The committed alpha and beta lay
within 3.1e-5 of the exact root of Pb(r) = 1 in every loop of the testbench (1945 commits).

Number formats
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Register
     - Format
     - Content
   * - ``recip``, ``recip_c``
     - Q0.22
     - r = 1/alpha, working and committed
   * - ``weight``, ``weight_c``
     - Q1.22, Q0.22
     - w_j in the term cycles and in a conversion, and the committed w_1 = beta * r
   * - ``acc_u``, ``acc_v``
     - Q3.22, signed
     - A and B of a round. ``acc_u`` holds 1 + D_out + 2^-10 in a conversion, so bits 22 to 13
       are the rounded code.
   * - ``acc_e``
     - Q7.22, signed
     - Sum of the running values of B, for the slope D
   * - ``slope_inv``
     - Q0.22
     - 1/(8D) after the reciprocal cycle
   * - ``scale``
     - Q0.22
     - 1/(2A) in the commit cycles
   * - ``scratch``
     - Q0.22
     - Product kept for the next cycle: D times the seed, the step ratio, A times ``scale``

The multiplier takes a 23-bit and a 22-bit operand, keeps the product columns from 2^-20 up,
two below the result, and rounds by adding 2 LSB (half an LSB, and 1.5 LSB for the mean of the
dropped columns). Truncated products pulled the root up by as much as 6.6e-5 in alpha. Near the
root the rounding noise of a step stays well below the 2^-17 convergence step, so no loop of the
testbenches settles into a cycle between two sets.

Co-simulation
-------------

``make rtl`` builds ``build/rtl/donacyc_cosim.vvp`` from ``rtl/donacyc_cosim.sv``, the wrapper
with one input and one output vector. d_cosim lists each vector from its highest bit down,
so the node lists below start with ``din[8]`` and ``dout[19]``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Bits
   * - ``din[8:0]``
     - L, H, CAL_AVG[2], CAL_AVG[1], CAL_AVG[0], CAL, PD, RESET_N, CLK
   * - ``dout[19:0]``
     - FVAL, FORCE, WARM, CALNEG, CALSEL, SAMPLE, RUN, CAL_ERR, READY, VALID, CODE[9] to CODE[0]

The inputs reach the instance through adc_bridge and the outputs leave through dac_bridge.
A deck that signoff runs uses ``$ROOT``, which signoff replaces with the project's folder.
For a run by hand, give the path from ngspice's working folder instead.

::

   Alogic [l h cal_avg2 cal_avg1 cal_avg0 cal pd reset_n clk]
   + [fval force warm calneg calsel sample run cal_err ready valid
   +  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] donacyc_logic_model
   .model donacyc_logic_model d_cosim simulation="ivlng" delay=12n
   + sim_args=["$ROOT/build/rtl/donacyc_cosim.vvp"]

``delay`` is the output delay of d_cosim, 1 ns unless given. The macro uses 12 ns, longer than
any time step of the benches, because d_cosim cuts the analog step wherever an output comes later
than ``delay`` after the input event that made it.

The wrapper appends one line for each event to ``logic.log`` in ngspice's working folder and
flushes it. Times are in ns. Rising-edge events carry the time of that edge.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Line
     - Event
   * - ``sample TIME KIND``
     - A sample cycle starts. KIND is ``conv``, ``pass0``, ``pass1`` or ``passn``.
   * - ``valid TIME CODE``
     - VALID rises with CODE.
   * - ``commit TIME ALPHA BETA ROUNDS``
     - A set is committed. The wrapper gives ALPHA = 1/r and BETA = w_1/r from the committed
       registers, and ROUNDS is the number of rounds of the iteration.
   * - ``calerr TIME``
     - A calibration ended without a commit.
   * - ``powerdown TIME``, ``release TIME``
     - PD rises or falls at the pin.

Tests
-----

``make test-logic`` runs four Icarus testbenches in ``tests/logic/`` and fails if any fails.
Each prints its cases as it goes and ends with ``N passed, N failed``. The whole target takes
about 2 minutes.

Both loop testbenches include the iteration in real numbers from
``tests/logic/donacyc_reference.svh``: the same Newton steps from r = 1/2
with the slope held at 1/8 or more, the step limited to 2^-5, the 2^-17 test, the r of the
converged round as the result, the window at the commit and 8 rounds at most. For every commit
they also find the exact root of Pb(r) = 1 by Newton steps with the exact slope, and check that
the committed alpha = 1/r and beta = w_1/r lie within 1e-4 of alpha and beta at that root.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Testbench
     - Cases
   * - ``donacyc_reset_tb``
     - Every output known as RESET_N falls, in reset, with PD high and after PD falls. Prints
       ``unknown_outputs = N``.
   * - ``donacyc_logic_tb``
     - Drives the logic with a loop in real numbers (V_k = alpha * V_(k-1) - beta * D_k * Vref
       + offset, comparator offsets, residue noise). Checks the commit against the loop
       (0.05% for alpha 1.95 and beta 0.98 with 2 mV of loop offset), against the iteration in
       real numbers and the root, 16R + 8 cycles of RUN low, DC codes within 1 LSB, saturation
       at +-1.2 FS, VALID timing, the wake, PD in the passes and in the iteration with and
       without a set, CAL during PD, after a release and during a conversion, reset with PD
       high, CAL_AVG 0, 4 and 7, sets out of range, stuck comparators, 150 mV comparator
       offsets, a loop far from alpha = 2 * beta, a loop that has not converged after 8 rounds,
       and a sweep of alpha, beta, +-100 mV comparator offsets and +-2 mV loop offset. Prints
       ``failures = N``.
   * - ``donacyc_iteration_tb``
     - Calibrates from reset with the same loop: the converter's own loops, the loops of the
       slope floor (alpha 2.096, beta 1.048, offsets -100 and +100 mV) and of the beta window
       (alpha 1.9 and 2.1 with beta 1.0), the corners of the commit window, CAL_AVG 1 to 4, the
       18 loops that cycled between two sets in the earlier iteration and one neighbour of
       theirs, three sets refused by the
       window, a loop that leaves the range of r in round 4, one that has not converged after 8
       rounds, and the sweep above. Checks the outcome against the iteration in real numbers,
       alpha and beta within 1e-4 of the root, w_1 within 2^-18 of 1/(2 Pa(r)) at the committed
       r (2^-17 with CAL_AVG above 0), and 16R + 7 cycles to the commit with CAL_AVG 0. A loop
       that ends in CAL_ERR where the iteration in real numbers commits is a miss. Misses are
       listed by name in the testbench and do not fail it, and a listed miss that commits is
       printed as a note. The list is empty. Prints the sweep table, the worst distance from
       the root, ``listed misses = N`` and ``failures = N``.
   * - ``donacyc_cosim_tb``
     - The bit order of both vectors and every kind of ``logic.log`` line.

``make synth`` runs the Yosys check, ``read_slang`` then ``synth -top donacyc_logic``, and
prints ``cells = N``.

.. list-table:: Results of ``make test-logic`` and ``make synth`` on 2026-12-21
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - ``make synth``
     - 5350 cells
   * - ``donacyc_reset_tb``
     - 4 passed, 0 failed, no unknown output
   * - ``donacyc_logic_tb``
     - 132 passed, 0 failed
   * - ``donacyc_iteration_tb``
     - 7802 passed, 0 failed, no listed miss, worst distance from the root 3.07e-5 in alpha
       and 3.13e-5 in beta
   * - ``donacyc_cosim_tb``
     - 9 passed, 0 failed

Logic bench
-----------

The sign-off's logic bench is ``tests/logic/donacyc_logic_bench_tb.sv`` around the real-number
model (``doc/model.rst``), run by ``make logic-bench`` after the reset test. The model's loop
comes from ``tests/cases/logic_bench_params.txt``, which holds values near the ss_hot block runs
with the noise off. The bench drives every row of the interlock table (reset with and without
PD, CAL during conversions, in a calibration, in power-down and in the warm-up, PD in each pass
and in the iteration with and without a committed set, a refused set with and without one),
inputs at +-1.2 and +-1.0 of full scale, CAL_AVG 0 to 7, a calibration of 16 rounds with the
model's noise, and eight loops with Cs/Cf from 0.95 to 1.05 and comparator offsets of +-100 mV.
It pairs every VALID with the input that its conversion sampled and checks the code against
512 + 1024 (g_in V + offset_in) / g_cal within 1 LSB, 2.5 LSB with noise. A conversion that
spans a change of the model's loop is not judged.

``make logic-bench`` on 2026-12-22 gave 584 checks and no failure, with the largest code error
0.702 LSB over 497 codes. The time from a CAL request to the commit was 91, 133, 217, 385 and
721 cycles for CAL_AVG 0 to 4 (721 for 5 to 7 as well) and 743 cycles for 16 rounds with noise.

Limits
------

The committed r is that of the converged round, whose step was below 2^-17, so alpha lies up
to about 4e-5 from the root of Pb(r) = 1 (3.1e-5 at most in the testbenches). The window has
no margin over the range that the iteration serves. At alpha/(2 beta) = 0.95 every loop with
alpha above 2.09 has beta above 1.1 and is refused. A loop at alpha 1.900 or 2.100 is refused
when the root of its 12-decision polynomial lies just outside, as for the sweep's loop at alpha
1.9000 with its root at 1.8997.

A loop whose slope vanishes near its root converges slowly with the held slope. The loop with
alpha 1.6, beta 1.2 and comparator offsets of -100 and +100 mV has not converged after 8 rounds
and ends with CAL_ERR, as the iteration in real numbers does.

With comparator offsets beyond Vref/4 the decisions lose the redundancy, yet Pb(r) = 1 can
still have a root in the window. An ideal loop with comparator offsets of +150 and -150 mV
commits alpha 1.99968, as the iteration in real numbers does, and the logic can't detect this.
With comparator offsets near 100 mV and alpha above 2, the residue leaves its range and the
decisions saturate. The iteration can then converge to a set a few tenths of a percent off.
The logic can't detect this either, and the sweep of ``donacyc_logic_tb`` keeps alpha at 2.04
or below.
