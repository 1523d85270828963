Clock root over the fanout limit
================================

What failed
  With CTS_BUF_DISTANCE at 100 um the finished controller had one max fanout
  violation: the root buffer of the clock tree (clkbuf_0_clk) drove 16 leaf
  buffers against the Liberty limit of 8.

Cause
  With 100 um between buffers the tree builder put no buffer level between the
  root and the 16 leaf clusters of the H-tree, so every cluster hung on the root.
  CTS_CLUSTER_SIZE of 8 holds only the leaves.

Fix
  CTS_BUF_DISTANCE of 50 um adds a level of four buffers under the root, each of
  which drives four of the 16 leaf buffers. The finished block then has no fanout,
  slew or capacitance violation at either corner. A trial up to the clock tree at
  20 um was clean too, with 31 buffers from the tree builder against 21 at 50 um.
