Drawn unit sinks carry less current than their schematic
========================================================

What failed
  With the extracted array in the frontend bench at typ, a unit sink carries
  46.86 nA against 50.21 nA with the schematic, 6.7 % less. The 4:1 ratio and the
  curvature are unchanged within their spread.

Cause
  Each 4/20 um mirror is drawn as two 2/20 um halves for the common centroid. In the
  kit's model the narrower device has a higher threshold, so two 2/20 um devices
  carry 6.6 % less than one 4/20 um device at the same gate voltage (a DC operating
  point at 0.6 V gate and 0.5 V drain, tt, 27 C). The bias block's mirror replica
  that sets vbn is still one 4/20 um device.

Fix
  None in the array. The replica in the bias block has to be drawn the same way
  (two 2/20 um halves) to bring the unit back to the bias block's current, and the
  item stays in the open items until it is.
