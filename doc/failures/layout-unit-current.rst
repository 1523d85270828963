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
  The bias block's mirror replica is now two 2/20 um halves and its cascode replica
  two 1/1 um halves, and the array's schematic lists every mirror and cascode in the
  halves that are drawn. With the extracted array in the frontend bench at typ the
  unit carries 50.21 nA again, and the curvature is -0.033 to +0.065 C as on the
  schematic (signoff sim of the frontend bench at typ, 2026-12-21, on the sources of
  the commit that splits the replica).
