Drawn core: the OTA and the MDAC capacitor pair
===============================================

The OTA with its switched-capacitor CMFB (cell ``ota``) and the MDAC capacitor pair (cell
``mdac_cap``) are drawn by two Magic Tcl scripts, ``layout/ota.tcl`` and
``layout/mdac_cap.tcl``. Every device comes from the kit's Magic device generators, and the
scripts place and wire them themselves. The drawn cells hold the schematics' devices at the
schematics' sizes, and ``signoff/mdac_core.toml`` signs them off extracted.

Building the layouts
--------------------

``make layout`` (part of ``make build``) runs each script in Magic in batch and writes
``build/layout/ota.gds`` and ``build/layout/mdac_cap.gds``. Magic leaves the EXTBlock layer
(111/0) off the rppd resistors, so ``layout/extblock.py`` adds it over each resistor's pSD in
KLayout on the way to ``build/layout/``. Each script also runs Magic's own DRC and prints the
count, which is 0 for both cells. Both cells take about 15 s.

``layout/picture.py`` draws the pictures below in KLayout, for example::

    klayout -zz -r layout/picture.py -rd gds=build/layout/ota.gds -rd png=doc/img/ota_layout.png

The capacitor pair
------------------

.. image:: img/mdac_cap_layout.png

The pair is a 6 x 6 array of 125 fF cap_cmim units (9.08 um square) at a pitch of 12.68 um,
92 x 77 um in all. The outer ring holds 20 dummy units. Each dummy has its plates shorted through
TopVia1 and is tied to the Cs bottom plate of its half (CSP or CSN), since the cell has no ground
port and a floating plate leaves ngspice without an operating point. The 16 active units form the
core, seen from above:

==========  =====  =====  =====  =====
row         left                 right
==========  =====  =====  =====  =====
4 (top)     CFP    CSP    CSN    CFN
3           CFN    CSN    CSP    CFP
2           CSN    CFN    CFP    CSP
1 (bottom)  CSP    CFP    CFN    CSN
==========  =====  =====  =====  =====

Each of the four capacitors has its centroid at the centre of the array, and the N half is the
mirror image of the P half. The top plates (TOPP, TOPN) are joined by TopMetal2 lines over each
row, and the rows alternate which line is higher. The lines meet TopMetal2 spines in the channels
just inside the dummy columns, TOPP on the left and TOPN on the right, so that no top-plate line
crosses a dummy. The bottom plates are tapped by Metal5 tabs and Via4 onto Metal4 lines under each
row, and leave by Metal3 spines outside the array, CSP and CFP on the left and CSN and CFN on the
right. Every port is labelled on its spine.

The OTA
-------

.. image:: img/ota_layout.png

The transistors stand in four rows, 179 x 105 um with the capacitor columns, and the N half is
drawn as the mirror image of the P half about the vertical axis. From the bottom up:

==========  ================================================================================
row         devices from the outside in, then the centre
==========  ================================================================================
switches    MPO, SB4, SB3, SA3, SB2, SA2, SB1N, SA1N, with MPC1, MB, MDUM and MPC2 in the centre
nmos        M2A, M2B, MNC, with the loads M3P and M3N interdigitated as P N N P in the centre
            and a dummy at each end
pmos        SB1P, SA1P, M4, MPC and one half of MBP, with MT in the centre
input       M1P and M1N, two units each, common-centroid as P N N P with a dummy at each end,
            in their own n-well tied to TAIL
==========  ================================================================================

The bias divider RB1 and RB2 (21 equal rppd segments of 0.5 x 12 um in series, 5 for RB1 and 16
for RB2, so the divider keeps its ratio) and the zero resistors RZP and RZN sit above the rows.
The CMFB capacitors C1A, C1, C2A and C2 and the compensation capacitor CC stand in a column on
each side, from the bottom up, so that the risers of VCTL1 and VCTL2 stay short. CC is drawn as
one 30.5 um square unit, as in the schematic, past the generator's default limit of 30 um.

Each row has Metal3 tracks above and below it. Every drain, source and gate reaches its track in
Metal2. A net that spans several channels has a Metal4 riser in the spine beside the rows on its
side (both sides for the shared nets), and the capacitors reach their risers with Metal5 strips.
The tracks of matched nets (INP and INN, D1P and D1N, NCP and NCN) are drawn to the same length.
VCTL1 and VCTL2 hold the common-mode feedback on capacitors alone, so their tracks and risers keep
an empty slot on each side and never run beside a CMFB clock (CMA, CMAB, CMB, CMBB) or PD. Above
the switch row an AVSS track separates the clock tracks from the bias tracks. Each row has its own substrate or well tie,
taken to AVSS, AVDD or TAIL. The ports are labelled on
their Metal3 tracks. PDB reaches no device in this cell and has a Metal3 pad of its own.

The schematic ``xschem/ota.sch`` no longer carries the estimated wire loads of O1 and the
outputs, since the extraction now gives them.

Sign-off
--------

``signoff run signoff/mdac_core.toml`` runs DRC in the kit's KLayout deck, LVS, extraction and
the settling bench (``benches/settling.sp``) on both extracted cells at every corner, and plants
the layout fault ``tests/faults/missing_via.patch``. The bench drives one MDAC stage through its
own switches and steps it twice, D = +1 after a held zero and D = 0 after a held +Vcal, and the
slower record gives the figure. The run of 2026-12-21 (``-j 2``, 13 min 35 s) passed:

======  ===================================================================  =====
check   result                                                               time
======  ===================================================================  =====
drc     no violation in either cell                                          23 s
lvs     match: ota 54 devices and 15 ports, mdac_cap 16 devices and 6 ports  9 s
pex     ota 718.4 fF of wiring, mdac_cap 202.8 fF                            9 s
spec    settling met at every corner (below)                                 800 s
faults  missing_via caught by lvs (VBNC splits in two)                       13 s
======  ===================================================================  =====

Settling to 0.05% of the step (limit 70 ns), from that run. The schematic columns come from
``signoff sim signoff/mdac_core.toml settling --schematic`` at each corner on the same day, with
the same bench and without the OTA's estimated wire loads.

.. list-table:: Settling time (ns)
   :header-rows: 1

   * - corner
     - extracted, D = +1
     - extracted, D = 0
     - extracted figure
     - schematic, D = +1
     - schematic, D = 0
     - schematic figure
   * - tt
     - 32.7
     - 43.3
     - 43.3
     - 35.8
     - 23.7
     - 35.8
   * - ss_hot
     - 40.2
     - 49.7
     - 49.7
     - 43.4
     - 42.3
     - 43.4
   * - ss_cold
     - 38.9
     - 57.3
     - 57.3
     - 44.8
     - 48.1
     - 48.1
   * - ff_hot
     - 25.0
     - 37.9
     - 37.9
     - 27.4
     - 23.5
     - 27.4

The extracted cells settle the D = +1 step faster than the schematic, and the D = 0 step slower.
With D = 0 the Cs bottom plates are shorted and float, so the summing nodes follow the output
common mode, and any kick to that mode takes long to die out. The wiring of VCTL1 and VCTL2 is
what the layout adds to that loop (see ``doc/failures/ota_layout_cmfb_clock_coupling.rst``). At
ss_cold ngspice reached its operating point only through its transient fallback, for the
schematic as well.

Extracted wiring capacitance
----------------------------

``signoff extract signoff/mdac_core.toml`` (about 3 s) writes the extracted netlists to
``build/extracted/``. The table gives the sum of the wiring capacitors that the extraction puts on
each node, to every other node, from the netlists of the run above. Device capacitance (gates and
junctions) is in the device models and not in this sum.

==========================  ==========  =======================================================
node                        added (fF)  largest parts (fF)
==========================  ==========  =======================================================
OUTP, OUTN (OTA)            70.8 each   AVSS 26.1, AVDD 12.5, O1P or O1N 9.3
INP (OTA)                   6.1         TAIL 4.8
INN (OTA)                   6.4         TAIL 4.5
TOPP (pair)                 30.9        TOPN 12.7, CSP 6.7, substrate 6.7
TOPN (pair)                 30.8        TOPP 12.7, CSN 7.0, substrate 6.4
VCTL1, VCTL2 (OTA)          42.1, 37.1  AVSS 19.2 and 17.0
==========================  ==========  =======================================================

The summing node of each half is the OTA input together with the top plates of its Cs and Cf,
so each carries about 37 fF of wiring before the wires that join them. The largest part is the
coupling between TOPP and TOPN, whose TopMetal2 lines share every row of the array, and it acts
twice in the differential mode.
