Transients stopped at node vref
===============================

What failed
  Whole-top transients stopped with 'Timestep too small ... trouble with node vref',
  among other places at the change from phase 1 to phase 2 of a conversion run through
  its gaps. The timing bench at slow_cold, on commit c1ce632, stopped that way at 1.23
  and 3.67 us. The chain's conversion at typ through its gaps, on commit d140228, passed
  the change to phase 2 without a stop; its four stops came elsewhere, with no node named.

Cause
  No fault of the circuit was found. At the stop at 1.23 us vref and the left plate of
  Cfb were still: the reference switch was open and the phase generator was turning
  phi2e on. A decoupling capacitor of 1 pF on vref moved the stop to 4.65 us, still at
  node vref. The reference switches were transmission gates whose pmos halves never
  conduct at 0 and 0.3 V. With them taken out the timing bench ran through at typ,
  slow_hot, slow_cold and fast_cold without a stop, but a piece of the chain's
  conversion at typ on commit 816dade, run with a looser truncation tolerance, still
  stopped at node vref. The stops are those of the failure note 'Long transients
  stopped by NaN in the transistor models': the node that ngspice names (vref, clk or
  none) and the place move with any change to the circuit or the options.

Fix
  None in the circuit for the stops. The chain and timing benches go on from the last
  quarter period before a falling clock edge that a stopped run passed. The reference
  switches are now single nmos devices, since the pmos halves did nothing at the
  reference's levels; the left plate's kick as a switch opens is of no consequence,
  because the right plate's early switch has already fixed the charge on Cfb.
