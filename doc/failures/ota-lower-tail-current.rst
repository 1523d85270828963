OTA tail current cut for phase margin
=====================================

What failed
  A 16/20 um tail (about 4.3 instead of 6.5 uA) raised the least phase margin to 69.9
  degrees at fast_cold and 71.5 at slow_hot, but the DC gain at slow_hot fell to 80.7 dB at
  vcm and 78.8 dB with the output 150 mV below it, from 101.6 and 100.2 dB (schematic).

Cause
  The folding sources were left at 5.3 uA, so each branch took the tail's loss. At slow_hot
  with the output 150 mV below vcm the mirror carried 2.0 instead of 0.9 uA, and its 0.3/6 um
  devices needed 0.74 V of saturation voltage with 0.77 V across them, so their output
  conductance rose tenfold. The smaller pair transconductance would also raise the mirror's
  and the sources' share of the input flicker, and the mirror already carries most of it.

Fix
  The tail stays at 24/20 um, and a lead network on the inverting input gives the margin.
