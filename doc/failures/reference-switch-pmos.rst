Transients stopped at node vref
===============================

What failed
  A whole-top transient through phase 1's gaps into phase 2 at typ stopped twice at
  the change to phase 2, at 122 and 127 us, with 'Timestep too small ... trouble with
  node vref'. The timing bench at slow_cold stopped the same way at 1.23 and 3.67 us.
  A rerun of the conversion at typ through its gaps, on commit e31301b, passed the
  change to phase 2 without a stop; its four stops came elsewhere, with no node named.

Cause
  At each stop vref and the left plate of Cfb were still: the reference switch was open
  and the phase generator was turning phi2e on. The reference multiplexer's switches were
  transmission gates, and their pmos halves never conduct at 0 and 0.3 V; held off,
  their gates sit 3 V above source and drain. A decoupling capacitor of 1 pF on vref
  moved the stop to 4.65 us, still at node vref. With the two pmos halves taken out,
  the timing bench ran through at typ, slow_hot, slow_cold and fast_cold without a stop.

Fix
  The reference switches are single nmos devices. The left plate's kick as a switch
  opens is of no consequence, because the right plate's early switch has already fixed
  the charge on Cfb.
