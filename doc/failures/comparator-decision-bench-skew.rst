Comparator decision bench never decides
=======================================

What failed
  The comparator decision bench, run at typ on 2026-12-21 for the crossings, ended
  with its three q measures out of interval and printed no decision time. The SR
  latch stayed low through all three strobes.

Cause
  The bench applied +1, -1 and +1 mV about zero. Since the input pair was skewed
  by 2 % so that the balanced input of every reset cycle resolves at once, the
  comparator trips at about +6 mV, so the whole bench input sat on one side of
  the trip point. A short staircase of inputs at typ flipped the latch between
  +5 and +7 mV.

Fix
  The bench first finds the trip point by bisection on a single strobe (nine
  steps within +-20 mV) and then applies +1, -1 and +1 mV about it. It prints the
  trip point as trip_mv. At typ the trip point is 6.1 mV and the decision takes
  1.29 ns.
