Level shifter with a weakened latch
===================================

What failed
  A first fix for the shifter's hang at low vddd (failure note 'Level shifter hung below
  1.08 V') doubled the cascodes to 2 um and lengthened the latch pmos from 1 to 4 um. The
  shifter then switched at vddd 0.95 V at every corner, but its falling output edge took
  4.1 ns at typ and 5.1 ns at slow_cold and 0.95 V, against 1.25 ns at typ before.

Cause
  The output follows a latch node through an inverter, and that node rises only through
  its latch pmos once the other side has flipped. A latch weak enough to lose easily to the
  pull-down is as slow to pull its node up, so one output edge of every transition waits
  on it.

Fix
  The pull-down is made stronger instead, with wider cascodes, and the latch pmos stays
  near its old strength (failure note 'Level shifter hung below 1.08 V').
