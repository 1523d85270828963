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
column of rows with a pitch of 3 um. The halves of every unit sit in rows mirrored about the
centre of the column, so the six units share one centroid and a linear gradient along the column
moves them all alike. The replica unit takes the two rows next to the centre. The cascodes (2/1
um) are split the same way into 1/1 um halves and placed in a second column, each beside its own
mirror half. The switches (1/0.5 um) are not split. The first row of a unit holds its column
switch and the mirrored row its dump switch, so a unit's cascode node passes through both of its
rows.

.. list-table::
   :header-rows: 1
   :widths: 10 15 25 50

   * - row
     - unit
     - switch
     - note
   * - 13
     - dummy
     -
     - mirror 2/20 um, gate, drain and source on vssa
   * - 12 to 8
     - 1 to 5
     - xd1 to xd5 (off1 to off5, drain vdda)
     - second halves
   * - 7
     - 6 (replica)
     - xd6 (gate vssa, drain vdda)
     - idle dump switch of the replica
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
Metal1. The rep line passes under the col reservoir's bottom plate.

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

Results
-------

The figures below come from ``signoff run signoff/bias_array.toml -j 2`` and from ``signoff sim
signoff/pixtherm.toml BENCH --corner typ -j 2``, run on 2026-12-21 on the sources of commit
cb08bf6. The drawn array's run took 170 s of wall time on two cores and ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - figure
     - value
     - source
   * - DRC (kit's KLayout deck, density and antenna rules not run)
     - no violation
     - layout
   * - LVS
     - 26 devices and 16 ports match
     - layout against spice/bias_array.sp
   * - area
     - 5595.4 um2 (126.1 by 44.4 um)
     - layout
   * - wiring capacitance
     - 181.5 fF in all, col 19.1 fF, rep 24.8 fF
     - extracted (capacitance only)
   * - ratio_error, drawn array alone
     - 0.0175 % (mean +- 3 sigma from -0.0061 to +0.0175 %)
     - extracted, typ, 30 samples
   * - ratio_error in the IP's ratio bench
     - 0.0175 % (mean +- 3 sigma from -0.0060 to +0.0175 %)
     - extracted, typ, 30 samples
   * - the same with the schematic (--schematic)
     - 0.0164 % (mean +- 3 sigma from -0.0063 to +0.0164 %)
     - schematic, typ, 30 samples
   * - curvature in the frontend bench
     - -0.035 to +0.070 C
     - extracted, typ
   * - the same with the schematic
     - -0.033 to +0.065 C
     - schematic, typ
   * - unit sink current in the frontend bench
     - 46.86 nA (schematic 50.21 nA), with the bias block's replica as one 4/20 um device
     - extracted, typ

The ratio row is met on the drawn array more than ten times over, and the figure moves little
from the schematic's. In these runs the unit sinks carried 6.7 % less current than in the
schematic, because every drawn unit is two 2/20 um halves, which in the kit's model carry 6.6 %
less than one 4/20 um device at the same gate voltage, while the bias block's mirror replica was
one 4/20 um device. The replica and the array's schematic are now split into the drawn halves,
and the unit carries 50.21 nA again (failure note 'Drawn unit sinks carry less current than
their schematic'). In the clean-clone CI run R of the README the drawn array alone reads
-0.010 to +0.021 % with the split replica.

A planted fault (tests/faults/array_gates_swapped.patch) swaps the labels of the two gate straps,
so that the mirrors sit on vbc and the cascodes on vbn. The full run above rebuilt the layout
with ``make layout`` in a patched copy and LVS caught it.

Picture
-------

.. image:: bias_array_layout.png
   :width: 100%

The picture is generated by ``make layout_png`` (scripts/layout_png.py with KLayout's Python
module) from the built GDS, and its last line names the commit of the layout script it was drawn
from. It was generated from commit cb08bf6.
