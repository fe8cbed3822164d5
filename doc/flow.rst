Logic flow
==========

The logic (``donacyc_logic`` and the modules it instantiates, without the cosim wrapper) goes
through the stock OpenROAD-flow-scripts for IHP SG13G2, from synthesis to a routed GDS. A single
script runs the flow, then times the routed design at the slow and fast corners with a 5% derate,
and prints three figures: the routing and DRC violations, the worst setup slack and the worst
hold slack. It also writes a pin timing table for the datasheet and gives the power at the
typical corner from the switching activity of a testbench.

Running the flow
----------------

Run the script from the project's root, with ``FLOW_HOME`` and ``PDK_ROOT`` set:

::

   tclsh scripts/flow.tcl

It deletes the earlier results, runs the flow on two threads and the kit's KLayout DRC deck
(``sg13g2_minimal``) on the GDS, then builds the activity dump and runs one OpenROAD session for
each corner. It prints its progress, the figures of each corner and the pin timing table, and
ends with the three figures:

::

   route_violations = 0
   setup_slack_ns = 63.0389
   hold_slack_ns = 0.0996

The script exits with 1 if a step fails or a report it reads is missing or cannot be parsed.
Everything it writes goes to ``build/flow/``:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Path
     - Contents
   * - ``flow.log``, ``drc.log``
     - Output of the flow and of the DRC run
   * - ``results/``, ``reports/``, ``logs/``
     - The flow's own folders (``6_final.odb``, ``6_final.gds``, ``6_drc.lyrdb``, each stage's log)
   * - ``judge/slow.rpt``, ``judge/fast.rpt``
     - Worst slacks, the worst paths, electrical checks and the antenna check of each corner
   * - ``judge/pins_slow.rpt``, ``judge/pins_fast.rpt``
     - Pin timing of each corner, one line a port
   * - ``judge/power.rpt``
     - Activity annotation and power at the typical corner
   * - ``pin_timing.txt``
     - Pin timing table of both corners
   * - ``activity/``
     - The testbench's dump and log

The options are:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Effect
   * - ``-vcd PATH``
     - Takes the activity from this dump instead of running the testbench.
   * - ``-scope SCOPE``
     - The dump's scope of ``donacyc_logic``, with ``/`` between levels. The default is
       ``donacyc_logic_bench_tb/dut/u_logic``.
   * - ``-judge``
     - Keeps the routed design in ``build/flow/`` and only times it and takes its power.

Settings
--------

The design configuration is ``flow/config.mk``, with its constraints in
``flow/donacyc_logic.sdc``. The settings that differ from the platform's defaults are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Reason
   * - ``SYNTH_HDL_FRONTEND = slang``
     - The RTL is SystemVerilog with a package.
   * - ``CORNERS = slow fast``
     - The repair sees both corners. The Liberty files are the kit's own (``slow_1p08V_125C``,
       ``fast_1p32V_m40C``, ``typ_1p20V_25C`` in ``libs.ref``), not the platform's older copies.
   * - ``ABC_AREA = 1``
     - At 3 MHz the timing has a wide margin, so the mapping aims at area.
   * - ``CORE_UTILIZATION = 45``, ``PLACE_DENSITY = 0.60``
     - Room for routing without congestion.
   * - ``MAKE_TRACKS``
     - Tracks on Metal1 to Metal5 at 0.48 um across and 0.42 um up, the cells' own grid, which
       the platform's tracks miss.
   * - ``FASTROUTE_TCL``
     - A layer adjustment of 0.3 instead of the platform's 0.05.
   * - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100``
     - The Liberty limits fanout to 8, on the clock too.
   * - ``SKIP_CTS_REPAIR_TIMING = 1``, ``POST_CTS_TCL``
     - The repair after the clock tree runs in ``flow/post_cts.tcl``, which reads the constraints
       again so that the port delays count from the tree's mean arrival.
   * - ``HOLD_SLACK_MARGIN = 0.1``
     - Hold repair aims 0.1 ns above zero.
   * - ``FILL_CELLS``
     - Filler cells without the decap cells.

Constraints
-----------

CLK is a 3 MHz clock (333.33 ns) with 0.2 ns of setup and 0.05 ns of hold uncertainty. Cells and
nets are derated by 5% (0.95 early, 1.05 late). Each input is driven by an ``sg13g2_buf_4`` and each
output drives 10 fF.

The sequencer works on the falling edge and the engine on the rising edge, so paths between them
and from PD, CAL and CAL_AVG take half a cycle. They are timed as they are, with no multicycle
or false path.

The SoC's registers are taken to launch and capture on the rising edge, at the mean clock arrival
of the logic's own registers, so the delays below follow the clock tree once it is built
(``at_mean_arrival`` of the sign-off tool's ``sdc.tcl``). The comparator and phase generator
ports count from the CLK pin, which the phase generator shares with the logic.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Ports
     - Delay (ns)
     - Reason
   * - RESET_N, PD, CAL, CAL_AVG
     - max 100, min 0
     - The SoC's logic and wiring take 100 ns of the half cycle before the falling edge that
       samples PD, CAL and CAL_AVG. A min of 0 is a register beside the pin.
   * - CODE, VALID, READY, CAL_ERR
     - max 200, min 0
     - 200 ns of the cycle remain for the SoC's logic after the outputs.
   * - H, L
     - max 15 after the falling edge, min 2 after the rising edge
     - The comparators latch a few ns after CLK falls and reset more than 2 ns after CLK rises
       at the fast corner.
   * - RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL
     - max 1 before the rising edge
     - The mode bits must be in place before the cycle they describe.
   * - RUN, SAMPLE, WARM, FORCE
     - min -1 from the falling edge
     - The phase generator's latches close about four gates after CLK falls, so these bits must
       not change within 1 ns of the falling edge.

Judging the routed design
-------------------------

``route_violations`` adds the detailed router's violations, the nets that fail the antenna
check and the results of the KLayout deck. Results of the deck's chip density rules (the global
densities and the 800 um window coverages of Activ and the metals) are counted apart and are not
added, because a macro cannot meet them alone and the chip's fill settles them. The script names
those rules in its output.

Each corner is timed in its own OpenROAD session on ``6_final.odb``, with that corner's Liberty
and the wiring extracted with the kit's OpenRCX rules for the corner (``max`` at slow, ``min`` at
fast, ``nom`` at typical, in ``libs.tech/librelane/openrcx``). The constraints are read with the
clock tree built, so the port delays count from the mean arrival. ``setup_slack_ns`` and
``hold_slack_ns`` are the worse of the two corners and include recovery and removal.

The pin timing is taken with every SoC port counted from the CLK pin itself. An input gets a
delay of 0 on one edge, and only the paths that this edge captures are taken. Its setup time is
the period less the worst setup slack, and its hold time is the negated worst hold slack. A
negative hold time means that the input may change before the edge. Clock to output is the
arrival at the port from the rising edge. All figures include the derate and the clock
uncertainty.

The power comes from the dump of the logic bench around the real-number model
(``tests/logic/donacyc_logic_vcd.sv`` beside ``donacyc_logic_bench_tb``, with the model's
parameters of ``tests/cases/logic_bench_params.txt``). It dumps the logic from reset through the
first calibration and the conversions that follow, and stops at the 20th VALID, 112.2 us in. The
dump's names are those of the RTL, and OpenSTA annotates pins
only. The script therefore renames each bit whose name is a net of the flat netlist to the pin
that drives it (``scripts/flow_vcd.tcl``), and OpenSTA propagates the activity from these pins
through the logic that has no name in the dump. The power is the average over the whole dump.

Results
-------

The figures below are from ``tclsh scripts/flow.tcl`` on 2026-12-22, a fresh run of the whole
flow with OpenROAD 26Q2 and Yosys 0.69 on two threads. It took 11.1 minutes of wall time and
19.6 minutes of CPU time, of which detailed routing took about 7 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 63.039
     - 65.197
   * - Worst hold slack (ns)
     - 0.310
     - 0.100
   * - Router violations, antenna nets, DRC results
     - 0
     -
   * - Chip density results left to the fill
     - 13
     -

The routed logic has 7,072 cells (477 flip-flops, 110 clock buffers) with 87,020 um2 of cell area
in a core of 186,571 um2. Synthesis maps it to 6,945 cells. The worst setup check is the
recovery of a falling-edge register from RESET_N, in the half cycle that the 100 ns input budget
leaves. The worst hold path at the
fast corner is a register to register path in the coefficient sums, at the repair's margin.

Pin timing at the CLK pin (ns):

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 20 20

   * - Pin
     - Edge
     - Figure
     - Slow
     - Fast
   * - RESET_N
     - rise
     - setup (recovery), hold (removal)
     - 5.197, -0.162
     - 2.162, -0.008
   * - RESET_N
     - fall
     - setup (recovery), hold (removal)
     - 2.245, -0.359
     - 1.000, -0.089
   * - PD
     - fall
     - setup, hold
     - 2.682, 0.374
     - 1.078, 0.218
   * - CAL
     - fall
     - setup, hold
     - 2.438, 0.226
     - 0.985, 0.166
   * - CAL_AVG
     - fall
     - setup, hold
     - 0.382, 0.578
     - 0.228, 0.292
   * - CODE
     - rise
     - clock to output, min and max
     - 1.266, 1.487
     - 0.514, 0.603
   * - VALID
     - rise
     - clock to output, min and max
     - 1.248, 1.418
     - 0.509, 0.582
   * - READY
     - rise
     - clock to output, min and max
     - 1.349, 1.571
     - 0.540, 0.633
   * - CAL_ERR
     - rise
     - clock to output, min and max
     - 1.358, 1.569
     - 0.542, 0.630

The power at the typical corner (1.2 V, 25 C) and 3 MHz is 229 uW, of which 76 uW is switching,
152 uW internal and 1.2 uW leakage. The clock network takes 78 uW. These figures are from
``tclsh scripts/flow.tcl -judge`` on the same routed design, 2026-12-22, with the dump of the
logic bench. The dump annotated 384 pins (the ports and most register outputs), and 887 bits of
the dump name no net of the netlist. Because the combinational activity is propagated rather than
simulated, glitches are not counted. An earlier dump from ``donacyc_logic_tb``, whose H and L take random
values outside the decision cycles, gave 436 uW.

Notes
-----

The kit has no falling-edge flip-flop, so each of the sequencer's 26 falling-edge registers is a
rising-edge flip-flop behind its own clock inverter. The clock tree builder skips these
one-sink nets with a warning (CTS-0041). The flow gave no other warning about the RTL.

The kit's OpenRCX rules give about 2.6 times the wire capacitance of the flow's own rules
(``rcx_patterns.rules``) on this design. Timed with the flow's rules instead (scaled by 1.12 at
slow and 0.88 at fast), the worst slacks differ by less than 1 ns for setup and 0.01 ns for hold.
