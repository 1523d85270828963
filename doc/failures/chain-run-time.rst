Run time of the chain
=====================

What failed
  The clean-clone CI runs of commits 3f8cfe5 and 59e767b (runs G and H of the README's
  earlier results) took 36.5 and 38.6 minutes against 30. The conversion took 1,856 to
  2,709 CPU seconds at a corner with the trapezoidal rule and steps of at most 20 ns,
  the offset runs 193 to 379 more, and the power bench at typ ran for 17.5 minutes.
  Those runs also integrated with the wrong method (failure note 'Trapezoidal ringing
  in the chain'); gear, which decides every cycle correctly, costs about half as many
  points again.

Cause
  A time point of the whole top costs 20 to 30 ms, four to five Newton iterations
  over some 380 PSP transistors; a profile of one run put 60 % of the CPU in the PSP
  model's evaluation and its exponentials. With gear at steps of at most 40 ns a
  period with run high takes about 166 accepted and 40 rejected points, a gap period
  about 100. They gather at the clock edges: 19 in the 2 ns of each clock edge (the
  clock's level shifter), 26 in the 3 ns of the strobe and the comparator's decision,
  and 20 each where phi1 and phi2 close, against about 30 in the rest of the period.
  Each gap was run in full (16 periods after each slot of 32), and the
  phase 1 run went on through phase 2's first gap.

Fix
  * Only the slots run, each from a quarter period before the falling edge at which run
    rises to a quarter period after run falls, 33 periods in place of 48; the comparator
    still decides once on the held integrator before the slot's first phi2. A later slot
    starts from its DEM state's operating point for the front end and from the last
    slot's end for the integrator and the clocked circuit.
  * `make chain_checks` runs what this takes as given, outside CI: phase 1's last slot
    and phase 2's first, each on through the gap after it. Where the next slot's run
    starts, COL less REP lies within 0.03 mV of that state's DC level at every locked
    corner, and the voltage across Cint has moved by -0.29 to -1.03 mV at the OTA's
    output over the 14 periods (slow_hot, at 85 C, the most), about 0.03 counts over a
    phase's four inner gaps. The same target runs the offset slot (run O, on commit
    d2b1e29).
  * The transients take each pixel bank as one pixel of eightfold devices on one
    photodiode node. Over the first 22.75 periods at typ, run side by side, the folded
    deck took 73.9 CPU seconds against 91.5 for the same 3,540 time points, and over
    30.75 periods the integrator's levels agreed within 0.01 mV. The DC levels of both
    lie within 2 uV at every corner.
  * The first try of each run of the conversion takes vntol 10 uV and abstol 0.1 nA. Over
    phase 1 at slow_cold it stopped 5 times against 10 and took 840 CPU seconds against
    888, and at fast_cold 18 times against 20 and 795 seconds against 844, with the same
    ones. The checks keep the default tolerances: with the looser ones the offset moved by
    up to 0.3 mV and the charge held over a gap at slow_hot from -1.04 to -0.02 mV at the
    OTA's output, since picoamperes of leakage lie far below 0.1 nA.
  * Phase 2's last slot ends at the rising edge after run falls, where the controller
    asserts done, and the DC levels of the eight pixels and of the folded banks are taken
    side by side.
  * The power bench averages each state over four periods at steps of at most 5 ns,
    38.496 uW against 38.481 uW over sixteen periods at 1 ns, in 2.3 minutes instead of
    17.5. The timing bench runs ten periods instead of sixteen; at slow_cold it read
    the same margins and residual.

  Tried without gain, on the first 30.75 periods at typ: a clock without breakpoints
  (a tanh of a sine), which stopped at the first or second clock edge; trap with a
  breakpoint 3, 7, 11 and 15 ns after each clock edge, so that a backward Euler step
  damps the ringing, which decided correctly but took 170 CPU seconds against gear's
  124; and an element that holds the step short while the comparator regenerates,
  with which gear at looser tolerances still moved the integrator's charge.

  The drawn array's sign-off runs beside the IP's at the lowest priority, so that the
  chain no longer waits behind its share of the cores.

  In the clean-clone CI run of commit d2b1e29 (run N) the
  conversion took 75,807 to 80,441 time points and 1,761 to 2,226 CPU seconds a corner,
  with 6 to 32 stopped runs, and CI 26.3 minutes; the chain's transients ran from the 4th
  to the 25th minute. The machine's speed moves these figures: with each slot a period
  longer, run K (commit 5813736) took 23.7 minutes and run M (commit 938ff5f) 30.3, with
  the same time points and 28 % more CPU for each in run M. The conversion still takes
  more than the plan's 15 CPU minutes (the open item chain_cpu).

The trim bench
  The trim row runs its bench for 30 samples at three temperatures and three corners,
  270 runs, and each run swept all ten DEM states over -20 to 85 C in 5 C steps,
  although it needs only 0 C, 65 C and its own temperature. At typ a run took about
  33 CPU seconds, some 8,900 for the row, as much as the chain. The bench now
  steps the steering sources from state to state at each of the three temperatures,
  so that each operating point starts from the last, in about 14 CPU seconds a run.
  Its DC solutions are held to reltol 1e-6: with 1e-4, the sweep's path moved one
  code at 0 C in one sample at typ, and that sample's trimmed error at -20 C from
  0.10 to 0.31 C. Both figures are from signoff sim of the trim bench at typ with two
  samples, on 2026-12-21. A run now takes about 4.8 CPU seconds alone, of which the
  first operating point at each temperature takes a third of the 3,441 Newton
  iterations; the other 27 points take about 85 each, and neither reltol 1e-3 nor an
  iteration limit of 200 took fewer.
