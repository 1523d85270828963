CI over its time with the model and the flow
============================================

What failed
  Run P, ``bash .ci/run`` on a clean clone of commit 36c0cb1, passed in 34.5 minutes, over the
  30 minutes that CI aims at. It was the first run with the real-number model's benches, the
  controller's bench and flow, and the power bench's routed controller.

Cause
  Three parts ran one after another. The flow ran before the sign-off and took 3.5 minutes, of
  which the tests covered only the first 1.2. The sign-off's benches took 25.7 minutes with all
  eight cores busy, so every CPU second of a bench added an eighth of a second of wall time, and
  the clock path's timing transient ran three times a corner: in the timing bench, in the model
  bench and in the chain's model. The planted faults, which the sign-off runs after the benches,
  took 5.2 minutes, because the fault on the OTA's input pair runs the model bench at four
  corners, and each took over 3 minutes with its conversions one at a time and Icarus's check
  after them.

Fix
  ``make test`` builds the layout and the model, then runs the tests, the flow and both
  sign-offs side by side. The flow holds build/flow.lock until it ends, and the flow and power
  benches wait on that lock. The model's residuals by sign at the end of phi2 come from a
  transient of the integrator alone (the OTA, its switch network and its bias block, with the
  phase generator's edges from bench sources), which takes 5 s where the whole top's took 80 to
  130 s, so the clock path's transient runs once a corner, in the timing bench. The model bench
  runs its block simulations and its conversions two at a time, with Icarus's check beside
  them, and took 62 s at slow_hot instead of over 5 minutes. Run Q, on commit 1a94530 with the
  flow beside the sign-off but the whole top's transient still in the model bench, took 37.6
  minutes on a machine whose time points cost 20 to 25 % more than in run P. With every change
  above, run R took 31.2 minutes and run T, on the same work at a faster moment of the
  machine, 27.9 (clean-clone CI runs).
