Replica level too high for the count error's margin
===================================================

What failed
  With the replica's followers at the column's W/L and sixteen times its gate area
  (8/4 um), phase 2 at slow_hot counted 3.27 more than the DC prediction in the
  clean-clone CI run of commit 8cc9c93 (run A), within 20 % of the +-4 count limit. At 4/2 um it
  had been 1.95.

Cause
  The longer replica follower sits higher than the column at the same W/L: COL less REP
  at I was -6.1 mV at typ, -15.2 mV at slow_hot, -6.7 mV at slow_cold and +1.8 mV at
  fast_cold, so phase 2's input reached -58.6 mV at slow_hot. The switched input
  capacitor's load takes about 7 % of the input there, 4.2 mV or 2.25 counts.

Fix
  Replica followers of 4/4 um, half the column's W/L and eight times its gate area. COL
  less REP at I is +12.4 mV at typ, +6.8 mV at slow_hot, +9.2 mV at slow_cold and
  +17.5 mV at fast_cold, and phase 2's input is at most 36.7 mV (slow_hot), so the two
  phases lie either side of zero. The front end's noise at 1 Hz rises 2.7 % over the
  8/4 um replica's (frontend bench, schematic, every corner).
