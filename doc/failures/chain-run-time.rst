Run time of the chain
=====================

What failed
  In the last whole run before this change, the conversion at typ took 110,046 time
  points and 1,373 CPU seconds, and on a busier machine of the same kind 2,490 to
  3,440 CPU seconds at a corner, with CI at 37 and 69 minutes against 30. Each corner
  ran the conversion (480 periods) and a five-slot offset run (250 periods) in
  segments of twelve periods.

Cause
  A time point of the whole top costs about 27 ms: four Newton iterations of about
  6.7 ms, 85 % of it in evaluating some 400 PSP transistors, on this machine with
  three to eight other runs beside it. The points gather at the clock edges. In the
  timing bench at typ (steps of at most 2 ns) the 12 ns after each clock edge took
  about 95 points, against 6 in each other 12 ns of the period, where only the step
  cap set them. The stops at latch edges (failure note 'Long transients stopped by
  NaN in the transistor models') are still there after the strobe was moved behind
  phi2: trap and gear each stopped about once every 20 to 30 periods at typ.

  The first 24.75 periods from reset at typ, run side by side on the sources of
  commit d8764e7:

  ==========================================  ===========  ==========
  integration, step cap                        time points  CPU s
  ==========================================  ===========  ==========
  gear, 5 ns                                   5,238        116.9
  trap, 20 ns                                  3,639        98.8
  trap, 20 ns, clock delay of four stages      2,898        80.8
  ==========================================  ===========  ==========

  trap at 5 ns stopped at 21.75 periods after 6,208 points and 132.8 s, and gear at
  20 ns took more points than gear at 5 ns, a quarter of them rejected.

Fix
  The two phases run side by side, each from its own operating point, because the
  integrator is reset at the start of each phase; the phase 1 run goes on through the
  first gap of phase 2 and prints how far COL less REP is from its DC level at that
  gap's end (gap_settling_mv). The offset run is one slot, whose integrator charge
  resolves the offset far better than its ones alone. Segments end in the middle of
  each gap, five to a phase, and a stopped segment is still cut at the last quarter
  period before a falling edge and gone on with; a try after a stop runs only two
  periods before trap takes over again. The clock delay line is four stages of 2.2 ns
  instead of ten of 0.9 ns.

  Steps of up to 20 ns with trap first cost a third less than 5 ns, but at fast_cold
  neither cap gives settled figures yet:

  * With 20 ns (the clean-clone CI run of commit 3f8cfe5) the offset run at fast_cold
    went without a stop, but from the 39th period on the comparator decided 0 on inputs
    of 58, 133, 51, 46 and 198 mV, the loop settled about 130 mV above vcm and the slot
    counted 14 ones of 32. The first 42 periods of the same deck with steps of at most
    5 ns decided every cycle by its input. A latch's regeneration starts from a small
    imbalance that a long step can pass over with little local error.
  * With 5 ns (the clean-clone CI run of commit 1b11777) the phase 2 run at fast_cold
    began its first slot with 18 ones in a row, as if the integrator had left its reset
    near the upper rail, and counted 78 ones against 66.8 predicted (count_error +11.2,
    a CI failure). That try of ngspice stopped at the end of the same slot; with 20 ns
    the same slot began 1100100000 and phase 2 counted 67. The other corners counted
    within 2.4 of the prediction with either cap.

  The chain keeps the 20 ns cap, with which every row is met, and the fast_cold figures
  stand in the open items (chain_fast_cold) until a run shows which of the two is the
  circuit.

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
  samples, on 2026-12-21.
