Transients stopped at node vref
===============================

What failed
  Whole-top transients stopped with 'Timestep too small ... trouble with node vref',
  among other places at the change from phase 1 to phase 2 of a conversion run through
  its gaps. The timing bench at slow_cold, on commit c1ce632, stopped that way at 1.23
  and 3.67 us. The chain's conversion at typ through its gaps, on commit d140228, passed
  the change to phase 2 without a stop; its four stops came elsewhere, with no node named.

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
