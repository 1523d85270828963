OTA mirror gate resistor
========================

What failed
  A 1 to 2 Mohm rhigh resistor between the mirror's diode node and the diode device's gate was
  meant to put a zero on the mirror's pole. At slow_hot the mirror path's phase at 10 MHz fell
  from -55 to -76 degrees (1 Mohm) and -109 degrees (2 Mohm) instead of rising, and 2 Mohm
  gave a phase lead near 1 MHz.

Cause
  A megohm of rhigh is 340 um or more of 0.5 um poly, whose own capacitance (about 30 fF) is
  twice that of the mirror's gate node. The resistor is a distributed RC line that adds delay
  instead of lead.

Fix
  No gate resistor. Branch sinks from the fixed bias carry most of each branch, so the mirror
  carries 0.5 to 0.9 uA and stays small (0.3/6 um) and fast for its flicker.
