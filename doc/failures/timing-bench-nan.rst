Timing bench stopped at a clock edge
====================================

What failed
  The timing bench, a plain deck of the whole top over 16 clock periods, stopped at
  fast_cold with 'Timestep too small' at a falling clock edge (3.91 us). With
  vntol 1e-5 and abstol 1e-10 that deck ran through, and so did steps of at most
  0.5 ns (at twice the CPU time); trap and backward Euler stopped. After the OTA's
  current was raised, the deck with the tighter tolerances stopped again at
  fast_cold, at a rising edge (0.73 us).

Cause
  The same as in the failure note 'Long transients stopped by NaN in the transistor
  models': the kit's transistors run to NaN within one step of a latch's edge, and
  which edge does it moves with any change to the circuit or the options.

Fix
  The timing bench is a command bench (bench/run_timing.py) that runs the deck and,
  where ngspice gives up, runs it again with trap and then with still tighter
  tolerances, and takes its figures from the first run that reaches the end. It
  prints how many tries it took.

  Every try is now gear, with tighter node and current tolerances, a teraohm shunt or
  a tighter reltol in turn, since the trapezoidal rule rings on the comparator's nodes
  (failure note 'Trapezoidal ringing in the chain'). At fast_cold the bench stopped
  twice and read the same margins as with the trapezoidal try, within 0.35 ns.
