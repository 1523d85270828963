Bias array layout
=================

The bias array is the first block drawn. Its layout is a Magic Tcl script (layout/bias_array.tcl)
that places the PDK's own devices through the generators of the kit's Magic files
(sg13g2::sg13_hv_nmos_draw and sg13g2::cap_cmim_draw with the defaults of sg13g2::*_defaults)
and wires them for this block alone. ``make layout`` writes build/layout/bias_array.gds, which is
never committed. The subcircuit's port order is kept, and the schematic in spice/bias_array.sp
no longer carries wire estimates, because the extraction supplies them.

Floorplan
---------

The six mirror devices (4/20 um) are each split into two 2/20 um halves, placed in a single
column of rows with a pitch of 3 um. A p+ substrate tap strip on vssa takes the row at the
centre of the column, and the halves of every unit sit in rows mirrored about it, so the six
units share one centroid and a linear gradient along the column moves them all alike. The
replica unit takes the two rows next to the strip. The cascodes (2/1 um) are split the same way
into 1/1 um halves and placed in a second column, each beside its own mirror half. The switches
(1/0.5 um) are not split. The first row of a unit holds its column switch and the mirrored row
its dump switch, so a unit's cascode node passes through both of its rows.

.. list-table::
   :header-rows: 1
   :widths: 10 15 25 50

   * - row
     - unit
     - switch
     - note
   * - 14
     - dummy
     -
     - mirror 2/20 um, gate, drain and source on vssa
   * - 13 to 9
     - 1 to 5
     - xd1 to xd5 (off1 to off5, drain vdda)
     - second halves
   * - 8
     - 6 (replica)
     - xd6 (gate vssa, drain vdda)
     - idle dump switch of the replica
   * - 7
     - tap strip
     -
     - p+ substrate tap on vssa, joined to the tap ring
   * - 6
     - 6 (replica)
     - xs6 (gate vdda, drain rep)
     - always on
   * - 5 to 1
     - 5 to 1
     - xs5 to xs1 (on5 to on1, drain col)
     - first halves
   * - 0
     - dummy
     -
     - mirror 2/20 um, gate, drain and source on vssa

The dummies at both ends of the mirror column give the outer halves the same neighbours as the
inner ones. Their gates are tied to vssa, with drain and source, so they are off and carry no
current. LVS drops them as shorted devices, and the schematic has no dummy. The cascode and
switch columns have no dummies.

The tap strip runs from the left side of the tap ring, which it joins, across the mirror,
cascode and switch columns. Rule LU.b allows at most 20 um from any part of an N+ area to a
substrate tie. Without the strip the N+ areas of the centre rows at the right end of the
mirrors, and those of their cascodes and switches, reach 20.98 um from the ring. With it every
N+ area is within about 11.4 um of a tie. The two rows next to the strip both belong to the
replica, so both of its halves have the strip as a neighbour where every other half has a mirror
half or a dummy.

The two 2 pF cap_cmim reservoirs (36.5 um square) are placed beside the array, the col reservoir
nearer to it. The kit's own parameter check for cap_cmim would clamp the side to 30 um for the
metal slot rule, so the script calls the draw procedure without it. The KLayout deck leaves metal
over MIM out of the slot rule. A hv substrate tap ring on vssa surrounds the transistors and both
reservoirs.

Wiring
------

Metal1 runs along each row from the mirror drain to the cascode, from the cascode to the switch,
and from the switch to its drain bus. Metal2 carries the vertical lines: the vssa bus on the left,
one track for each unit's mirror node and one for its cascode node (each joining the unit's two
rows), the vbn and vbc gate straps over the middle of the mirror and cascode columns, and the col,
rep and vdda buses on the right. Both straps stop short of the dummies. The switch gates step up
to Metal3 and leave to the right. The col and rep buses reach the reservoirs' top plates on Metal3
and a stack up to TopMetal1, and the bottom plates reach the tap ring through a stack down to
Metal1. The rep line passes under the col reservoir's bottom plate. The tap strip's Metal1 meets
the ring's left side, which Via1 joins to the vssa bus over its whole length.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - layer
     - place of the label
   * - col, rep, vdda
     - Metal2
     - top of their buses, right of the switches
   * - on1 to on5, off1 to off5
     - Metal3
     - right end of each switch's gate line
   * - vbn, vbc
     - Metal2
     - top of the gate straps
   * - vssa
     - Metal2
     - top of the vssa bus, left of the mirrors

Placement and the checks
------------------------

No check of the sign-off depends on where a unit is placed. LVS compares devices and their
connections, and the ratio bench solves one operating point for each DEM state with mismatch drawn
device by device, which has no term for a device's position or for a gradient. Only
layout/bias_array.tcl and this document record the order of the rows. The ratio row is
insensitive to placement by design, because DEM averages every static error of a unit. The
mirrored order adds to that: a linear gradient along the column shifts the two halves of a unit
by equal and opposite amounts about the strip, so it cancels within each unit to first order
before DEM averages what is left.

Full DRC in Magic
-----------------

The KLayout deck of the sign-off flags an N+ area for rule LU.b only when the whole area lies out
of a substrate tie's reach, while Magic's full DRC style flags any part of one. ``make
layout_drc`` builds the GDS, runs layout/bias_array_drc.tcl in Magic on a flattened copy of it
with the style drc(full), and writes the error count of each rule to
build/layout/bias_array_drc.txt. Every rule is blocking except the two that the script exempts,
and the target fails on an error of a blocking rule, on a report without a count for LU.b and on
a report that did not reach its end. The array as drawn gives:

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - rule
     - errors
     - kind
     - reason
   * - LU.b, N+ to a substrate tie (and its deep N-well form)
     - 0
     - blocking
     -
   * - Slt.c, TopMetal1 width without slots
     - 10
     - exempt
     - the TopMetal1 over both 36.5 um reservoirs, which rule Slt.e1 exempts over MIM
   * - MIM.e, MIM spacing to unrelated TopMetal1
     - 8
     - exempt
     - the band between each reservoir's TopMetal1 and its MIM edge, which Magic flags on every
       cap_cmim read back from GDS, a lone 30 um one from the kit's generator included, and not
       on one as drawn

The counts are of error boxes as Magic lists them. The KLayout deck passes both exempt rules.
Without the tap strip the same check found 10 LU.b errors besides the same Slt.c and MIM.e
counts (failure note 'Centre rows of the bias array out of a substrate tie's reach').

Results
-------

The figures below come from ``signoff run signoff/bias_array.toml -j 2``, from ``signoff sim
signoff/pixtherm.toml BENCH --corner typ`` with and without ``--schematic`` and from ``make
layout_drc``, run on 2026-12-22 on the layout of commit de7aebb. The drawn array's sign-off run
took 99 s of wall time on two cores and ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - figure
     - value
     - source
   * - DRC (kit's KLayout deck, density and antenna rules not run)
     - no violation
     - layout
   * - full DRC in Magic
     - no LU.b error, the two exempt rules above
     - layout
   * - LVS
     - 38 devices and 16 ports match
     - layout against spice/bias_array.sp
   * - area
     - 5973.7 um2 (126.1 by 47.4 um)
     - layout
   * - wiring capacitance
     - 190.2 fF in all, col 19.5 fF, rep 25.6 fF
     - extracted (capacitance only)
   * - ratio_error, drawn array alone
     - 0.0178 % (mean +- 3 sigma from -0.0075 to +0.0178 %)
     - extracted, typ, 30 samples
   * - ratio_error in the IP's ratio bench
     - 0.0178 % (mean +- 3 sigma from -0.0075 to +0.0178 %)
     - extracted, typ, 30 samples
   * - the same with the schematic (--schematic)
     - 0.0189 % (mean +- 3 sigma from -0.0081 to +0.0189 %)
     - schematic, typ, 30 samples
   * - curvature in the frontend bench
     - -0.033 to +0.065 C
     - extracted, typ
   * - the same with the schematic
     - -0.033 to +0.065 C
     - schematic, typ
   * - unit sink current in the frontend bench
     - 50.21 nA, as with the schematic
     - extracted, typ

The ratio row is met on the drawn array more than ten times over, and the figure moves little
from the schematic's. The unit sinks carry the schematic's current because the array's schematic
and the bias block's mirror replica list the mirrors and cascodes in the halves that are drawn
(failure note 'Drawn unit sinks carry less current than their schematic').

A planted fault (tests/faults/array_gates_swapped.patch) swaps the labels of the two gate straps,
so that the mirrors sit on vbc and the cascodes on vbn. The sign-off run above rebuilt the layout
with ``make layout`` in a patched copy and LVS caught it.

Picture
-------

.. image:: bias_array_layout.png
   :width: 100%

The picture is generated by ``make layout_png`` (scripts/layout_png.py with KLayout's Python
module) from the built GDS, and its last line names the commit of the layout script it was drawn
from. It was generated from commit de7aebb.
