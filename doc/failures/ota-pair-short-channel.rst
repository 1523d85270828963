OTA input pair with a shorter channel
=====================================

What failed
  Input devices of 1660/1.5 um at the same gate area as the 1000/2.5 um pair were meant to
  move the pair's own lag up in frequency. The least phase margin fell from 64.6 to 60.7
  degrees at fast_cold (reset) and from 67.4 to 63.0 degrees at slow_hot (schematic).

Cause
  Most of the pair's lag near the crossover is not its channel's transit time. The gate-drain
  overlap (0.30 fF per um of width at the kit's 64 nm overlap over 7.4 nm of oxide) feeds the
  input forward into the drain, and the drain junction loads the cascode's source, and both
  grow with the width. A lone device at 3.2 uA with its source and drain held lags 5.6 degrees
  at 3.75 MHz at 1000/2.5 um, 6.2 at 1660/1.5 um and 9.9 at 500/5 um (fast_cold), so 2 to
  2.5 um is the least lag for the area.

Fix
  The pair stays at 1000/2.5 um, and a lead network on the inverting input gives the margin.
