Slow pin access in the controller's flow
========================================

What failed
  The first complete run of the flow took 532 s on two cores for about 600 cells.
  Pin access alone took 124 s in global routing and again in detailed routing,
  which took 324 s in all.

Cause
  The platform's routing tracks (make_tracks.tcl) lie on a 0.48 um grid in both
  directions on Metal1 and Metal3 and on 0.42 um on Metal2 and Metal4, while the
  cells' pins sit on a grid of 0.48 um across and 0.42 um along the rows, so
  most pins lie between tracks. Pin access, which finds a legal way onto every
  pin, took most of the routing time.

Fix
  flow/tracks.tcl lays Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, and
  flow/fastroute.tcl reserves 0.3 of each layer in global routing where the
  platform reserves 0.05. Both changed at once, so their shares are not known.
  The run then took 196 s, with 19 s of global and 108 s of detailed routing.
