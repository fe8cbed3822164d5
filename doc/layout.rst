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
top         CFP    CSP    CSN    CFN
            CFN    CSN    CSP    CFP
            CSN    CFN    CFP    CSP
bottom      CSP    CFP    CFN    CSN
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

The transistors stand in four rows, 170 x 101 um with the capacitor columns, and the N half is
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
The compensation capacitors CC and the CMFB capacitors C1, C2, C1A and C2A stand in a column on
each side. CC is drawn as one 30.5 um square unit, as in the schematic, past the generator's
default limit of 30 um.

Each row has Metal3 tracks above and below it. Every drain, source and gate reaches its track in
Metal2. A net that spans several channels has a Metal4 riser in the spine beside the rows on its
side (both sides for the shared nets), and the capacitors reach their risers with Metal5 strips.
The tracks of matched nets (INP and INN, D1P and D1N, NCP and NCN) are drawn to the same length.
Each row has its own substrate or well tie, taken to AVSS, AVDD or TAIL. The ports are labelled on
their Metal3 tracks. PDB reaches no device in this cell and has a Metal3 pad of its own.

The schematic ``xschem/ota.sch`` no longer carries the estimated wire loads of O1 and the
outputs, since the extraction now gives them.

Sign-off
--------

``signoff run signoff/mdac_core.toml`` runs DRC in the kit's KLayout deck, LVS, extraction and
the settling bench (``benches/settling.sp``) on both extracted cells at every corner, and plants
the layout fault ``tests/faults/missing_via.patch``. Its run of 2026-12-21 (``-j 2``, 4 min 43 s)
passed:

======  ===================================================================  =====
check   result                                                               time
======  ===================================================================  =====
drc     no violation in either cell                                          142 s
lvs     match: ota 54 devices and 15 ports, mdac_cap 16 devices and 6 ports  3 s
pex     ota 742.9 fF of wiring, mdac_cap 202.8 fF                            3 s
spec    settling met at every corner (below)                                 264 s
faults  missing_via caught by lvs (VBNC splits in two)                       17 s
======  ===================================================================  =====

Settling in flip-around feedback, 0.5 V differential output step, to 0.05% (limit 70 ns). The
schematic column comes from ``signoff sim signoff/mdac_core.toml settling --schematic`` at each
corner on the same day, with the same bench and without the OTA's estimated wire loads.

==========  ==============  ==============
corner      extracted (ns)  schematic (ns)
==========  ==============  ==============
tt          37.6            37.9
ss_hot      48.6            46.0
ss_cold     45.6            60.3
ff_hot      38.5            28.8
==========  ==============  ==============

At ss_cold the schematic's output still creeps by about 0.2% from 40 ns after the step on,
while the extracted output is flat from about 55 ns, so the difference there lies in the slow
tail and not in the slewing. The extracted step ends 0.5% higher (0.502 V against 0.500 V at
720 ns).

Extracted wiring capacitance
----------------------------

``signoff extract signoff/mdac_core.toml`` (about 3 s) writes the extracted netlists to
``build/extracted/``. The table gives the sum of the wiring capacitors that the extraction puts on
each node, to every other node, from the netlists of 2026-12-21. Device capacitance (gates and
junctions) is in the device models and not in this sum.

==========================  ==========  =======================================================
node                        added (fF)  largest parts (fF)
==========================  ==========  =======================================================
OUTP, OUTN (OTA)            67.7 each   AVSS 23.7, AVDD 12.5, O1P or O1N 8.0
INP (OTA)                   6.1         TAIL 4.8
INN (OTA)                   6.4         TAIL 4.5
TOPP (pair)                 30.9        TOPN 12.7, CSP 6.7, substrate 6.7
TOPN (pair)                 30.8        TOPP 12.7, CSN 7.0, substrate 6.4
==========================  ==========  =======================================================

The summing node of each half is the OTA input together with the top plates of its Cs and Cf,
so each carries about 37 fF of wiring before the wires that join them. The largest part is the
coupling between TOPP and TOPN, whose TopMetal2 lines share every row of the array, and it acts
twice in the differential mode.
