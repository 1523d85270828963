Power bench stopped at node vref
================================

What failed
  In the clean-clone CI run of commit a82fd5f (run B) the power bench at typ failed,
  and with it the IP's sign-off: the gap state's transient stopped with 'Timestep too
  small ... trouble with node vref' at 3.909 us. Its window, which ends at 3.908 us,
  had been measured, and the deck printed all its figures, but a run that ngspice
  gives up on fails the bench. The same deck had run through on commit 8cc9c93 in
  run A, on another machine of the same kind.

Cause
  The same as in the failure note 'Long transients stopped by NaN in the transistor
  models': the kit's transistors can run to NaN within a step of a latch's edge, and
  where it happens moves with the circuit, the options and the machine. The power
  deck was the last transient of the sign-off with no way past such a stop, and its
  three states ran on 0.29 us beyond their windows.

Fix
  Each state is a deck of its own (bench/run_power.py), the three side by side, and
  each transient ends with its window. A state that ngspice gives up on runs again
  whole with the next of four option sets, and the bench prints how many tries
  stopped (analog_stops). At typ on commit a82fd5f with the fix the analog share read
  55.903 uW against 55.927 uW before, in 23 s of wall time instead of 108 s.

  The model's parameters come from two transients of their own, the phase generator's edges
  and the integrator's settling, which had no way past such a stop either; they now run
  again whole with the next of four option sets in the same way (scripts/model_params.py).
