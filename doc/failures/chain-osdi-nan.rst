Long transients stopped by NaN in the transistor models
=======================================================

What failed
  The chain and power transients stopped now and then with 'Timestep too small',
  naming vref, tg, clk or a photodiode junction as the trouble. The time of the stop
  moved with any change to the deck. Over 10 us runs of the power bench's I state at
  clock delays 2.0 to 2.45 ns, about one run in three stopped, always within a few
  nanoseconds of a clock edge, of phi2 starting or of phi1 starting again.

Cause
  With ngspice's debug output on, the stop reads 'non-convergence, node vref is nan':
  the whole solution is NaN, and vref is only the first node after the sources. The
  kit's PSP transistors are compiled Verilog-A with no limiting of the voltage
  change from one Newton iteration to the next, and ngspice's OSDI interface starts
  every retry from the last iterate rather than from a prediction. A first Newton
  step of a nanosecond or more into a switching edge could run off, a model then
  returned NaN, and every smaller retry started from that NaN until the step fell
  below its floor. The first photodiode bench model added to this: an exponential
  diode law on the nearly floating pd node drew currents of up to 100 A for a
  negative trial voltage, and the kit's small-area diode that replaced it has a
  junction potential too low for a hot transient.

  These did not help, each in 2 to 8 runs of 10 us: the kit resistors and MIM
  capacitors replaced by ideal ones, a deliberate comparator offset, KLU, pivrel 0.1,
  chgtol 1e-16, trtol 2, steps of at most 2 ns, and breakpoints every 2 ns in the
  14 ns after each clock edge (7 runs of 8 stopped).

Fix
  The photodiode bench model is a linear 4 fF junction capacitance and a dark current
  bounded by a tanh of the pd voltage.

  The stops at phi2's start and phi1's restart followed the phase generator's delays,
  two inverters of 3 um length on 20 fF whose slow ramps fed the gates that start the
  phases. The delays are now eight stages of about 0.9 ns with sharp edges. In 8 runs
  of 10 us with the old steps, no run stopped at a phase edge any more, though 2 still
  stopped at a falling clock edge, and a 40 us offset run of the chain with steps of at
  most 1 ns finished where the old generator stopped at 21 us.

  The chain and power transients take steps of at most 1 ns; 12 runs of 10 us of the
  power bench in a row then finished, at 3 Newton iterations a point instead of 6. Long
  runs of the chain with the old generator still stopped, at 12, 21 and 83 us, so the
  chain now runs in segments of one slot each. A segment starts from the node voltages at the end of
  the last one, and the controller model replays the rising edges and bits seen so far
  before it takes the clock. A segment that stops is run again with steps of at most
  0.7, 0.5 and then 0.35 ns, and the bench prints how many segments it had to run
  again.

  The stops at falling clock edges came in the reset cycles, where the integrator's
  output equals the comparator's threshold and the StrongARM decided from a balance
  of microvolts. One input device of the comparator is now 2 % wider, an offset of
  about 7 mV (schematic, typ, single decisions at 2 mV steps), so those decisions
  resolve at once.

  The price was about 620 time points a clock cycle instead of 190, and a whole run
  beside three other corners took hours.

Later runs
  The figures of this part come from decks of the chain bench run by hand on
  2026-12-21, on the sources that became commit 695e239, each alone or beside up to
  seven others. The stops that remained each came from a latch regenerating within one step: the
  StrongARM comparator just after its strobe (typ, slow_hot) and the clock level
  shifter's latch at either clock edge (slow_cold). The same deck stops at the same
  point every time. With ngspice's debug output on, the solution is again NaN at the
  stop. An iteration limit of 40 or 100 per time point left the stop where it was,
  and so did gmin 1e-9. On one stopping deck at slow_cold, reltol 1e-4, trtol 1,
  maxord 1, rshunt 1e9, and vntol 1e-5 with abstol 1e-10 each ran through; on four
  stopping decks, vntol 1e-5 with abstol 1e-10 ran two through and rshunt 1e12 two,
  and the others stopped at other edges. Trap ran three of the four corners' first
  26 periods through, where gear had stopped at two. The level shifter alone,
  driven by the clock for 410 periods at slow_cold, did not stop.

  The steps of at most 1 ns were not what kept the runs going: they only made the
  stops rarer, and most of the points they cost fall in the quiet parts of a period.
  The bench now takes steps of at most 5 ns and tries trap first. Each segment
  writes its solution on a grid of quarter periods (interp), and a run that ngspice
  gives up on still writes the grid up to its last good step. The bench keeps the
  part before the last segment boundary that the run passed, a quarter period
  before a falling edge, and goes on from there with a fresh start, which meets the
  same edge on another path. Only a stop before the first boundary of a segment
  leads to another try, with trap and gear in turn at steps of at most 5, 2 and 1
  ns. The bench prints the time points and CPU seconds of every run, the tries that
  stopped among them, and how many tries stopped.

  One slot at typ counted the same 16 ones with steps of at most 1 ns in one
  segment, at 1 and 5 ns in segments of twelve periods, and with trap at 5 ns
  (failure note 'Controller outputs lost at a segment's start'); trap read the
  slot's mean input 0.3 mV lower than gear. The 5 ns runs took about 12,000 time
  points and 160 CPU seconds for the slot's 55 periods, the 1 ns run 36,700 points
  and 340 seconds.

  The trapezoidal rule has since been dropped from the chain and the timing bench:
  it decided the comparator wrongly (failure note 'Trapezoidal ringing in the chain').
  With gear at steps of at most 40 ns the stops remain, 5 to 39 a corner in a
  conversion, and the cut-and-go-on handles them as before.
