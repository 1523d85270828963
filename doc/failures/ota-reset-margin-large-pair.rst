OTA reset margin with a large input pair
========================================

What failed
  With input devices of 500 um2 (200/2.5 um) at 3.4 to 4 uA each and the 50 kohm and 200 fF
  output zero, the reset state kept only 42 to 52 degrees at slow_hot while phi2 and hold
  kept 70 to 83. Zero networks from 10 to 100 kohm and 200 to 400 fF raised the reset margin to
  61 degrees at best, and only by cutting the phi2 crossover to 2.5 MHz.

Cause
  In reset the OTA drives its own inverting input through the reset switch, and the pair's
  gate capacitance (0.64 pF) is most of the load. The crossover then sits near the pair's
  transit frequency, the zero network is too small a part of the load to give lead, and the
  fold nodes, which carried the pair's drain junctions, and the mirror's gate node each cost
  10 to 20 degrees near the crossover.

Fix
  No zero network and a still larger pair, 2500 um2 a device. Its gate capacitance dominates
  the loop in all three states, so phi2, hold and reset cross over between 3.5 and 6 MHz. Input
  cascodes keep the pair's drain junctions off the fold nodes, and branch sinks let the mirror
  stay short and small. The least margin is 64.6 degrees (fast_cold, reset). Without the zero
  network's slow settling tail the timing bench's residual at slow_hot fell from 0.104 % to
  0.009 %.
