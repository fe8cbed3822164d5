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
pass 0 minus pass 1. After the last pass RUN falls and the iteration runs from alpha = 2 and
beta = 1 until both change by less than 2^-18, for 12 rounds at most. A round takes 14 cycles
when each averaged decision sum is 0, 1 or 2, as it always is with CAL_AVG = 0:

* 12 term cycles. Each forms w_k = w_(k-1) * r (w_2 = beta * r in the first) and adds
  a_k * w_k and b_k * w_k to the two sums in the same cycle.
* An update cycle. The sums become the new alpha/2 and beta, their change is kept for the
  convergence check, and the multiplier forms t = (alpha/2) * r for the Newton step.
* A reciprocal cycle, r <- r * (2 - 2t). One Newton step from the r of the last round squares
  its relative error, so a round after a large move runs with r off by about the square of that
  move. The rounds that follow remove it, and the converged round, whose change is below
  2^-18, leaves r exact to the LSB.

After the converged round one more cycle forms w_1 = beta * r and commits. A converged set with
alpha in 1.9 to 2.1 and beta in 0.9 to 1.1 is committed, and otherwise CAL_ERR is set and the
previous set stays. A round whose new alpha leaves 1.5 to 2.5 or whose beta leaves 0.5 to 1.5
ends the calibration at once with CAL_ERR, so no word can overflow and r never divides by
zero. Three warm-up cycles follow the iteration before the first sample, because the phases
and the CMFB refresh stop while RUN is low.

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
R rounds of iteration. The commit strobe comes 14R + 1 cycles after the end of pass n.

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
   * - 48 to 49 + 14R
     - Iteration with RUN low, 14R + 2 cycles, commit at the rising edge that starts the last
   * - 50 + 14R to 52 + 14R
     - WARM
   * - 53 + 14R
     - First conversion sample
   * - 66 + 14R
     - First VALID

In ``donacyc_logic_tb`` a loop with alpha 1.95, beta 0.98 and 2 mV of loop offset converges in
7 rounds, so the first VALID comes 164 cycles (54.7 us) after RESET_N release. An ideal loop
commits after one round (first VALID at 80 cycles, 26.7 us). A calibration that has not
converged after 12 rounds ends with CAL_ERR 168 cycles after pass n, with 169 cycles of RUN
low.

When CAL_AVG is above 0 and rounds disagree, an averaged sum that is not 0, 1 or 2 takes one
more multiplier cycle for each of its two sums, so a round takes 14 to 38 cycles. The CAL_AVG 4
case of ``donacyc_logic_tb`` took 170 cycles with RUN low for its rounds.

The sweep of ``donacyc_iteration_tb`` (CAL_AVG 0, alpha 1.9 to 2.1 with beta within 0.002 of
alpha/2, loop offsets of 0 and +-1 mV, comparator offsets up to 100 mV, 288 loops) gives these
cycles from the end of pass n to the commit strobe:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Loop
     - Rounds
     - Cycles
   * - alpha 2, beta 1
     - 1
     - 15
   * - alpha 1.9909, beta 0.9957
     - 4
     - 57
   * - alpha 1.9985, beta 0.9995
     - 4
     - 57
   * - alpha 1.995, beta 0.999
     - 5
     - 71
   * - Sweep, median of 236 commits
     - 5
     - 71
   * - Sweep, mean of 236 commits
     - 5.7
     - 80.8
   * - Sweep, longest
     - 12
     - 169

Number formats
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Register
     - Format
     - Content
   * - ``half_alpha``
     - Q1.22
     - alpha/2 in the iteration
   * - ``beta``
     - Q1.22
     - beta in the iteration
   * - ``recip``, ``recip_c``
     - Q0.22
     - r = 1/alpha, working and committed. One Newton step from the last r ends each round.
   * - ``weight``, ``weight_c``
     - Q0.22
     - w_k, and the committed w_1 = beta * r. ``weight`` holds 2 - 2t (Q1.22) for the
       reciprocal cycle.
   * - ``acc_u``, ``acc_v``
     - Q4.22, signed
     - Sums of a_k * w_k and b_k * w_k, then the change of the round. ``acc_u`` holds
       1 + D_out + 2^-10 in a conversion, so bits 22 to 13 are the rounded code.
   * - ``alpha_c``, ``beta_c``
     - Q2.22, Q1.22
     - Committed alpha and beta, for the logs only (synthesis removes them)

The multiplier takes a 23-bit and a 22-bit operand and keeps the product columns from 2^-20
up, two below the result. It reads 1.6 LSB low on average and less than 6 LSB low at most.
With the columns from 2^-22 up only (21 LSB low at most), the rounding noise of a round is as
large as the 2^-18 convergence step, and with one Newton step a round many loops settled into a
cycle between two sets instead of converging.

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
   * - ``commit TIME ALPHA BETA``
     - A set is committed.
   * - ``calerr TIME``
     - A calibration ended without a commit.
   * - ``powerdown TIME``, ``release TIME``
     - PD rises or falls at the pin.

Tests
-----

``make test-logic`` runs four Icarus testbenches in ``tests/logic/`` and fails if any fails.
Each prints its cases as it goes and ends with ``N passed, N failed``.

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
       (0.05% for alpha 1.95 and beta 0.98 with 2 mV of loop offset) and against the same
       iteration in real numbers (2e-5), DC codes within 1 LSB, saturation at +-1.2 FS, VALID
       timing, the wake, PD in the passes and in the iteration with and without a set, CAL
       during PD, after a release and during a conversion, reset with PD high, CAL_AVG 0, 4
       and 7, sets out of range, stuck comparators, 150 mV comparator offsets, a loop far from
       alpha = 2 * beta, and a sweep of alpha, beta, +-100 mV comparator offsets and +-2 mV
       loop offset. Prints ``failures = N``.
   * - ``donacyc_iteration_tb``
     - Calibrates from reset with the same loop (no noise) over the sweep above, the corners of
       the commit window, CAL_AVG 1 to 4, two sets that converge outside the window, a loop whose
       first round leaves alpha 1.5 to 2.5, and one that has not settled after 12 rounds. Checks
       the outcome against the iteration in real numbers, alpha and beta within 2e-5 of the
       fixed point of the map, r and w_1 within 2^-18 of 1/alpha and beta/alpha, and 14R + 1
       cycles to the commit with CAL_AVG 0. Prints ``listed misses = N`` and ``failures = N``.
   * - ``donacyc_cosim_tb``
     - The bit order of both vectors and every kind of ``logic.log`` line.

``make synth`` runs the Yosys check, ``read_slang`` then ``synth -top donacyc_logic``, and
prints ``cells = N``.

.. list-table:: Results
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - ``make synth``
     - 3884 cells
   * - ``donacyc_reset_tb``
     - 4 passed, 0 failed, no unknown output
   * - ``donacyc_logic_tb``
     - 132 passed, 0 failed
   * - ``donacyc_iteration_tb``
     - 1040 passed, 0 failed, 18 listed misses
   * - ``donacyc_cosim_tb``
     - 9 passed, 0 failed

Limits
------

The iteration converges in a few rounds near alpha = 2 * beta, where capacitor mismatch and
finite gain put a real loop, and slowly away from that line. A loop with alpha 2.0, beta 0.9
and 3 mV of loop offset has not converged after 12 rounds (169 cycles with RUN low), and the
logic sets CAL_ERR although that set lies in the commit window. The same iteration in real
numbers in the testbench gives the same result.

Near alpha = 2 with beta 0.1 to 0.2% away from alpha/2, the iteration can settle into a cycle
between two sets a few LSB apart. Each round then changes alpha/2 by about 12 LSB, above the
8 LSB of the 2^-18 step, and the logic sets CAL_ERR after 12 rounds where the iteration in real
numbers commits. ``donacyc_iteration_tb`` lists 18 such loops of its 288, most with alpha 2.0
and beta 0.998 or 1.001.

With comparator offsets near 100 mV and alpha above 2, the residue leaves its range and the
decisions saturate. The iteration can then converge to a set a few tenths of a percent off.
The logic can't detect this, and the sweep keeps alpha at 2.04 or below.
