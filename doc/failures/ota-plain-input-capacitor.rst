OTA phase margin from a plain input capacitor
=============================================

What failed
  A plain capacitor from the inverting input to vssa lowers every crossover together with
  the OTA's own lag. An ideal 1.6 pF gave a least margin of 73.2 degrees (fast_cold, reset),
  and a 36 um MIM square 73.8 degrees, but the timing bench's residual at slow_hot rose from
  -0.010..0.005 % to 0.056..0.068 % and 0.094..0.108 % (schematic).

Cause
  The residual left when phi2e opens falls about exponentially with the phi2 crossover, which
  the capacitor cut from 3.8 to 2.4 MHz at slow_hot. A lead network of 1.2 pF behind 30 kohm,
  or of 1 pF behind 39 kohm, gave more margin, but its zero settled with a tail of about 75 ns
  and left 0.07 to 0.09 %.

Fix
  1 pF behind 20 kohm (a zero at 8 MHz): a least margin of 75.2 degrees with the residual at
  0.054..0.066 % at slow_hot.
