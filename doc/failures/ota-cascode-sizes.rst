OTA non-dominant poles moved by sizing
======================================

What failed
  With an ideal 1.6 pF on the inverting input (least margin 73.2 degrees at fast_cold, reset),
  pmos cascodes of 4 or 16 um instead of 8 um gave 73.2 and 72.8 degrees, mirror cascodes of
  2.4 um gave 73.1 and 200 fF on the input cascodes' gate gave 73.4 (schematic). A mirror of
  0.3/4 um gave 74.7 degrees and one of 0.3/9 um 70.8.

Cause
  At fast_cold the OTA's transconductance lags 26 degrees at 6 MHz. The pair's drain currents
  carry 15 to 19 degrees of it (the gate-drain overlap and the drain junction), the mirror adds
  12 degrees to its half of the signal, and the cascodes 3 to 5. Only the mirror is worth
  sizing, and it carries 55 % of the OTA's flicker power at fast_cold (.noise from 1 to
  100 Hz), so a shorter mirror buys margin with flicker.

Fix
  Cascodes and mirror are unchanged. A lead network on the inverting input gives the margin.
