OTA degenerated folding sources
===============================

What failed
  Folding sources of 9/8 and 18/8 um over 90 kohm rppd, with the pmos cascode bias set
  by a 1.2 Mohm rppd leg, gave a DC gain of 86 to 88 dB instead of 98 or more at slow_hot, and
  the pmos cascodes appeared in the flicker breakdown at 5 % each.

Cause
  The sources then need their resistor's drop (0.4 V) and their own saturation voltage below
  the fold nodes, but the cascode bias left the fold nodes 0.65 V below vdda. The sources ran
  in triode with 0.24 V across them, so the fold nodes lost their high impedance.

Fix
  A 1.8 Mohm leg restored the gain, but the degenerated sources gave no better phase margin
  than long ones and needed a resistor in every pmos bias leg. The sources are undegenerated
  44/40 um devices, whose flicker current is small for their length, and a 1.3 Mohm leg holds
  the fold nodes 0.6 V below vdda at 27 C. The sources keep 0.17 V or more above saturation at
  every corner.
