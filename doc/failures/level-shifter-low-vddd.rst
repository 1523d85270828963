Level shifter hung below 1.08 V
===============================

What failed
  At sf, -20 C and vdda 3.6 V the clock's level_up switched in 4.9 ns at vddd 1.08 V,
  55 ns at 1.00 V and not at all at 0.95 V. At vddd 0.95 V it also hung at slow_cold and
  took 18 ns at typ, 37 ns at slow_hot and 6.4 ns at fast_cold.

Cause
  Each pull-down is an lv nmos under an hv cascode whose gate sits at vddd, so the cascode
  sets the pull-down current. At vddd 0.95 V, sf and -20 C the 1/0.45 um cascode sank
  17 uA, while the 0.3/1 um latch pmos that it must overcome gave 26 uA as the latch starts
  to flip. Below about 1.0 V the pull-down no longer won.

Fix
  The cascodes are 6/0.45 um in two fingers and the lv pull-downs 3/0.13 um, so the
  pull-down sinks 95 uA there against the 32 uA of a latch pmos shortened to 0.8 um. The
  output inverters' nmos is 0.6 um, which lowers their threshold for the latch's slower
  rising edge. The clock's level_up now switches in at most 1.6 ns at vddd 0.95 V at every
  locked corner, 1.1 ns at sf_cold_high, and at most 3.2 ns at 0.85 V. The transistor count
  is unchanged.
