Centre rows of the bias array out of a substrate tie's reach
============================================================

What failed
  Magic's full DRC (``make layout_drc``) found 10 LU.b errors on the array drawn
  before the tap strip: the N+ source and drain areas at the right end of the
  mirrors, and those of the cascodes and switches, in the two centre rows. Rule
  LU.b allows 20 um from any part of an N+ area to a substrate tie. The kit's
  KLayout deck passed the same GDS.

Cause
  The tap ring was the only substrate tie. Its left side is over 21 um from the
  right end of the 20 um long mirrors, and its top and bottom sides were 20.98 um
  from the far edge of the centre rows' N+ areas, so the outer 0.98 um of each lay
  out of reach. The KLayout deck flags only an N+ shape that lies wholly out of
  reach.

Fix
  A p+ tap strip on vssa runs along the array's centre line, joined to the ring's
  left side, and the rows above it moved up by one pitch so the halves stay mirrored
  about it. Every N+ area is then within about 11.4 um of a tie, and Magic's full DRC
  finds no LU.b error.
