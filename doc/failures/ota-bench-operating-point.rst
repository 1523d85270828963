OTA bench operating point
=========================

What failed
  The first loop-gain deck found no operating point. ngspice fell back to a
  transient operating point that left the OTA outputs of the phi2 and hold
  copies at the supply rail, and every figure taken from it was wrong.

Cause
  Three things at once. The virtual ground has no DC path in phi2 and hold, and
  a 1 Gohm resistor across Cint did not let Newton converge. In reset both
  phases are low, so the right plates of Cin and Cfb hang between two off
  switches. The SR latch of the comparator load sat at its metastable point and
  drew about 100 uA.

Fix
  A 1 TH inductor across Cint gives the DC path (it resonates with Cint below
  1 Hz and the sweep starts at 10 Hz), ``rshunt=1e12`` ties the floating plates,
  and node sets put each latch on one side.

  The reset copy now closes phi1 and phi1e with int_reset, as the phase
  generator does, so no plate floats and ``rshunt`` is gone.
