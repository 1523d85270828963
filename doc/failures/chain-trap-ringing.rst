Trapezoidal ringing in the chain
================================

What failed
  At fast_cold the chain's figures moved with the step cap. With steps of at most
  20 ns the offset run's comparator decided 0 on inputs of 46 to 198 mV from its 39th
  period, and with 5 ns phase 2 began with 18 ones in a row and counted +11.2 against
  its prediction. The bit streams at fast_cold ran in fours (0011 0011) where the other
  corners mostly alternated, as a comparator with a memory of some 25 mV would.

Cause
  Every run of the chain took the trapezoidal rule first. Read at each strobe, the
  comparator's input against its decision shows the rule's fault at every corner, not
  only at fast_cold. The decks were the first 30.75 periods of the chain from reset at
  typ, on the sources of commit 4af2521, run on 2026-12-21 with one change each.

  ============================================  ============  =======  ===============================
  integration                                   time points   CPU s    decisions in the first slot
  ============================================  ============  =======  ===============================
  trap, 20 ns (the CI runs until now)           3,691         98.9     1 on +2 to +7 mV, stop at 30.0
  trap, 20 ns, trtol 14                         2,938         96.8     0 on +87 mV, 1 on -74 mV
  trap, 20 ns, xmu 0.3                          3,664         112.9    1 on +0.6 to +2.7 mV
  gear, 5 ns                                    7,614         165.4    every one by its input
  gear, 20 ns                                   5,665         147.0    every one by its input
  gear, 40 ns                                   5,347         124.0    every one by its input
  gear, 20 ns, trtol 14 (reltol 2e-3 alike)     4,236         119.2    0 on +82 to +160 mV
  gear, 20 ns, trtol 30                         2,981         105.6    1 on -6 mV, 1 on -84 mV
  ============================================  ============  =======  ===============================

  The comparator's threshold lies near +9 mV, from its input pair's built-in skew. In
  the gear runs at 5, 20 and 40 ns the integrator's output at each strobe agreed
  within 0.4 mV. With trap, the comparator's internal nodes (both drains of the input
  pair, the tail and the latch outputs) changed sign from one time point to the next
  by 10 to 80 mV for the whole half period after each decision, the rule's undamped
  response on nodes of a few femtofarads, and the decisions that followed went either
  way. Looser tolerances with gear left the latch's regeneration to steps of 0.2 to
  0.3 ns, against 0.1 ns at the default, and moved the integrator's charge by some
  0.1 fC a cycle.

  The offset run follows the same pattern. At typ it read +1.08 mV with trap at 20 ns
  (the clean-clone CI run of commit 3f8cfe5), +0.13 mV with trap at trtol 14, +0.80 mV
  with gear at 5 ns and +0.71 mV with gear at 1 ns. At fast_cold gear at 1 ns
  alternated 0101 over the whole slot and read +0.19 mV.

Fix
  Every transient of the chain integrates with gear at the default trtol of 7 and
  steps of at most 40 ns, and the retries after a stop change the step cap and the
  tolerances, never the method. The timing bench's retries are gear too. Gear costs
  about half as many points again as trap, so the chain no longer runs the gaps
  (failure note 'Run time of the chain').
