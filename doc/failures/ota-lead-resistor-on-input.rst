OTA lead resistor on the inverting input
========================================

What failed
  The lead network first had its rppd resistor on the inverting input and the MIM capacitor
  from the resistor to vssa. At slow_cold the ota bench's operating point failed gmin and
  source stepping, the transient operating point left the copies' offsets at -705 mV, and the
  loop-gain script found a return ratio below 1 at 10 Hz, so no row was measured.

Cause
  At DC the node between resistor and capacitor hangs on the virtual ground alone, whose own
  DC path in the bench is the 1 TH inductor across Cint. The operating point of this bench
  needs gmin stepping at every corner, and the extra floating node tipped it at slow_cold.

Fix
  The capacitor sits on the inverting input, bottom plate on the resistor, and the resistor
  goes to vssa. The series branch is the same at AC, the input keeps only capacitance at DC, and
  every corner converges as before.
