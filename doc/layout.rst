Drawn core
==========

The core is drawn by short KLayout scripts, one a block, and a top script that places the
blocks in rows and wires them by net name. ``make layout`` runs the top script, which writes
``build/layout/core.gds`` (top cell ``core``) and the check files beside it. The picture below
is tracked, so the script draws it only when asked to:

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd picture=1 -r layout/core.py

.. image:: layout/core.png

Floorplan
---------

Two rows of blocks face one routing channel between them, and a second channel lies above the
top row for the MIM bank's pins.

.. list-table::
   :header-rows: 1

   * - Row
     - Block (cell)
     - Contents
     - Pins
   * - South
     - MOS block (``core_mos``)
     - loop amplifiers, bias, PMOS sources, tap selector and decoder
     - north
   * - South
     - bipolar array (``core_bipolars``)
     - Q1, Q2, the 140 dummy collectors, Q3 and Q4
     - north
   * - North
     - passives (``core_passives``)
     - R1 string, R2, R_NL and R_ref array, MIM bank
     - south, and the MIM bank's on the north

Each block keeps to Metal1 to Metal3 inside its outline (the MIM bank also uses Metal5 and
TopMetal1) and ends every net that leaves it in a labelled Metal3 pin on its north or south
edge. The top script finds the pins by their labels, so a block can move its pins without a
change at the top.

In a channel, every net has one horizontal Metal4 track, 3 um wide for vdd and vss and 0.6 um
for the rest. Each pin drops a Metal3 stub of its own width straight into the channel and meets
its net's track with a field of Via3. Where a stub coming up from the south row passes under the
place of a stub coming down from the north row, the southern net must take the lower track.
The script assigns track levels in that order, and nets whose tracks leave 1 um between them
share a level. It stops with a message if the constraints form a loop. A net that appears in
both channels (vdd, pg, pv and pn) climbs between them on a Metal3 riser west of the rows.

The north row is shifted sideways so that as many pins as possible of one net lie over each
other. The R1 taps and the selector switches share a 6 um pitch, so b and t1 to t31 run
straight across the channel, and their 32 tracks fit on one level.

The ports (vdd, vss, trim4 to trim0, pg, pv, pn, pcas, q4, top, mid, released) are labelled on
Metal4 at the west end of their tracks. A block can be drawn mirrored about its x axis, which
turns its north pins to the south, when a floorplan needs it.

Bipolar array
-------------

All 355 units are the kit's fixed ``npn13G2`` cell (one 0.07 um x 0.9 um emitter) from the
kit's primitive library, placed on a grid of 21 columns and 17 rows. At a pitch of 5.8 um x
6.21 um the p+ rings of neighbouring cells fall on top of each other, so each ring row is
shared by two device rows. Every ring row is contacted along its length and strapped to vss,
which ties the substrate within 3 um of every emitter and collector.

Columns are counted from the west and rows from the south of the unmirrored block.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Collector and base
     - Emitter
     - Places
   * - Q1
     - 20
     - a
     - vss
     - columns 2, 5, 8, 11 in rows 2, 5, 8, 11, 14
   * - Q2
     - 160
     - bot
     - vss
     - the rest of columns 1 to 12, rows 1 to 15
   * - Q3
     - 8
     - c3
     - vss
     - (15, 6), (17, 6), (15, 10), (17, 10), (14, 8), (18, 8), (16, 7), (16, 9)
   * - Q4
     - 27
     - q4
     - vss
     - the rest of columns 14 to 18, rows 5 to 11
   * - dummies
     - 140
     - a
     - a_sense
     - every other place

The two corner places of column 20 (rows 0 and 16) stay empty, because the grid holds 357
places for 355 units.

Q1 sits on every third place of the 12 x 15 block of Q2, so the two share one centroid and Q1
samples the whole area that Q2 covers. Q3's units lie in point-symmetric pairs about the centre
of the 5 x 7 block of Q4. The dummy collectors on node a surround both blocks and fill the
column between them, so every active unit has a neighbour on each side. The same dummies serve
Q3 and Q4, so no extra bipolar has to be shorted out of the comparison. Node a carries 20 + 140
collectors and node bot 160, and their substrate leaks stay balanced as the schematic intends.
The dummies' emitters sit on a_sense, A1's inverting input behind the matched switch xsw_a, so
their emitter junctions carry no current.

Each unit ties its base to its collector with a Metal1 strap beside the emitter and brings
both terminals up to Metal3. Short Metal3 stubs then reach the Metal2 tracks in the channel
above the unit's row, one track a net. The vss track lies over the shared ring, and the tracks
of a and bot lie on either side of it. Vertical Metal3 buses at the west (vss, a, bot, a_sense)
and east (c3, q4, vss) edges collect the tracks and end in the pins. The MOS block brings
a_sense out on its north edge like its other quiet nets, and the top joins the two pins on one
channel track.

With a and bot on neighbouring tracks, the extracted core showed 209 fF between the two PTAT
nodes (commit f982f0c). With vss between them the array holds 44 fF of coupling between them,
and the whole core 73 fF (commit 9004c34). Both nodes sit near 100 kohm (the diodes at about
250 nA), so that capacitance acts only above 20 MHz.

Checks
------

Each block script, run alone (``klayout -zz -r layout/BLOCK.py``), writes its cell, its part of
the core schematic and a check configuration under ``build/layout/BLOCK/``. The bipolar part is
the npn13G2 lines of the core and the units of ``q4_array``, written out flat, and the MOS part
is every transistor of the core with the amplifiers and the decoder. ``make layout`` writes the
core's check configuration, which compares ``core`` with ``spice/core.spice`` itself (signoff
follows its includes). Our own rule decks run on the written GDS:

.. code-block:: sh

   SIGNOFF_DIR=$PWD/build/rules python3 -m beicor.layout_rules build/layout/core.gds core

``SIGNOFF_DIR`` must be an absolute path, because KLayout writes a relative report path beside
the GDS, where the runner does not look for it. The results below are from commit 34b80e3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Command
     - drc
     - lvs
   * - core_bipolars
     - ``signoff run build/layout/bipolars/check.toml --only drc,lvs``
     - no violation
     - 355 devices and 6 ports match
   * - core_mos
     - ``signoff run build/layout/mos/check.toml --only drc,lvs``
     - no violation
     - 312 devices and 48 ports match
   * - core
     - ``signoff run build/layout/core.toml``
     - no violation
     - 818 devices and 14 ports match
   * - core
     - ``beicor.layout_rules`` as above
     - markers = 0 (LU.b and every wide-line spacing rule)
     - (none)

The core measures 783.5 um x 479.9 um (core.area_um2 of 376,017 um2) and carries 22.8 pF of
wiring capacitance. Its spec row core_loops_pm stays failing until the stability bench of the
drawn core exists.

The top script also writes ``build/layout/beicor_drawn.toml``, the reference's configuration
with the drawn core in place of its schematic. The function bench on it
(``signoff sim build/layout/beicor_drawn.toml function --corner CORNER --samples 0``, commit
34b80e3) gives the same errors as the schematic at every corner, and the working state with
its PTAT string well above a millivolt. The supply current row misses its 10 uA at
ff_100C_1v32 only.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref, 0.50 V range
     - vref, 0.25 V range
     - PTAT string
     - Supply current
   * - tt_27C_1v20
     - 0.50125 V (+0.25 %)
     - 0.25066 V (+0.26 %)
     - 60.3 mV
     - 8.00 uA
   * - ss_m20C_1v14
     - 0.50203 V (+0.41 %)
     - 0.25104 V (+0.41 %)
     - 50.5 mV
     - 5.75 uA
   * - ff_100C_1v32
     - 0.50166 V (+0.33 %)
     - 0.25095 V (+0.38 %)
     - 75.8 mV
     - 12.9 uA

Wire loads
----------

The core schematic no longer carries estimated wire loads, so the extracted core is the only
source for them. The figures below add up each net's wiring capacitances in the pex netlist of
the core check (commit 34b80e3, capacitance only), coupling to every other net included.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
     - Largest part
   * - pg
     - 790 fF
     - vdd, 256 fF
   * - pv
     - 786 fF
     - pn, 195 fF
   * - b
     - 116 fF
     - a, 32 fF
   * - e
     - 247 fF
     - vss, 131 fF
   * - e_nl
     - 236 fF
     - vss, 140 fF
   * - tap
     - 351 fF
     - vss, 212 fF
   * - a_sense
     - 973 fF
     - a, 458 fF
   * - a
     - 901 fF
     - a_sense, 458 fF
   * - bot
     - 563 fF
     - vss, 443 fF

On pg and pv the wiring is under 2 % of the compensation. Node e carries R2 alone, about
1.2 Mohm, and its wiring puts a pole near 0.53 MHz. The loops' phase margins must therefore be
read on the extracted netlist, and the same holds for e_nl, tap and a_sense at the inputs of A1
and A3.

Node a_sense grew from 215 fF to 973 fF when the dummy emitters moved onto it, because their
track runs beside the track of a in every row of the array and their bus runs the height of
the array. Nearly half of it couples to a, which a_sense follows through xsw_a anyway, and
the 372 fF to vss is small beside the gates of A1's input units on a_sense (four of 15 um x
30 um).
