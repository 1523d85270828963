Start from the dead state
=========================

What failed
  The first start from the dead state set every node of the bias block with
  .ic and released it with uic. With the kick removed the core still started
  at slow_cold, and the unit current crossed half its value 12 us after t = 0
  (6 us with the kick). Holding the dead state through the operating point
  instead (.ic without uic) did not converge at first: gmin and source stepping
  failed, and ngspice went on from a transient operating point in which the
  core was running (ng at 0.61 V).

Cause
  Under uic every node without an .ic starts at 0 V. That includes the inner
  plate of each cap_cmim and the nodes inside the kit's devices (seven in each
  MOS model, two in each poly resistor), which the deck does not name. Within
  the first time step they pulled np from 3.0 V to 0.9 V with the kick removed,
  which started the core on its own. The held operating point failed while the
  nodes that carry no current in the dead state (vbn and vbc with np at vdda,
  and the column and replica lines with the sinks off) were left to leakage,
  and converged once they were held as well.

Fix
  The startup bench holds ng, the sense node su, vbn and vbc at 0 V, np at vdda
  and the two lines at their operating levels through the operating point, and
  releases them at t = 0 without uic. Every other node, the devices' own
  included, takes its level from that operating point. With the kick removed,
  or with the pull-up's gate on vdda, the unit current then falls to 0.14 nA or
  less by the end of the 500 us window at every corner, while the design
  reaches half its unit current in 9.3 to 15.0 us.
