Bias array's first layout failed DRC
====================================

What failed
  The first GDS of the bias array had 80 violations in the kit's KLayout deck:
  Metal2 area (M2.d) at the 24 gate contacts of the switches, Metal3 endcap
  enclosure of Via2 (M3.c1) where the switch gates step up to Metal3, Metal4 and
  Metal5 endcap enclosure of Via3 and Via4 (M4.c1, M5.c1, V3.c1, V4.c1) and
  TopMetal1 enclosure of TopVia1 (TV1.d) in the two stacks to the reservoirs.

Cause
  The generator puts Via1 and Metal2 on both gate contacts of a 1/0.5 um device,
  which leaves two Metal2 pieces of 0.08 um2 against the 0.144 um2 minimum. The
  Via2 box had no Metal3 beyond it at the line's end. In the stacks every via was
  painted over the whole 1.7 um square, so Magic's cuts reached the metal edges.

Fix
  The switches have their gate contact on top only, with a Metal2 patch that
  brings it to 0.17 um2, and the Metal3 line runs 0.11 um past the Via2. The
  stacks are 2 um squares of metal with Via3 and Via4 0.2 um and TopVia1 0.5 um
  inside the edges. The deck then found no violation.
