Controller
==========

The controller (rtl/controller.sv) sequences a conversion, rotates the DEM state and counts the
comparator's bitstream. It is written for synthesis into sg13g2_stdcell and runs from vddd on the
2.048 MHz clock. Its sequencing registers change on the falling edge of clk, while both phases of
the switched-capacitor integrator are low, and its counters change on the rising edge, after the
strobe that follows each falling edge has settled the bit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - port
     - direction
     - width
     - function
   * - clk
     - input
     - 1
     - 2.048 MHz clock; high is phi2 (integrate), low is phi1 (sample)
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a high level at a falling edge in idle starts a conversion
   * - slot_cycles
     - input
     - 12
     - counted cycles a slot, 3200 in the specification
   * - gap_cycles
     - input
     - 8
     - settling cycles a gap, 64 in the specification
   * - bitstream
     - input
     - 1
     - comparator decision, through level_down
   * - run
     - output
     - 1
     - the cycle that begins at this falling edge integrates and is counted
   * - int_reset
     - output
     - 1
     - integrator reset
   * - unit_on
     - output
     - 5
     - DEM state; bit k-1 steers unit k to COL, a low bit steers it to vdda
   * - ones1, ones2
     - output
     - 15
     - ones-count of phase 1 and phase 2, up to 5 x 4095
   * - code
     - output
     - 16
     - ones1 - ones2, two's complement
   * - done
     - output
     - 1
     - high for one cycle when code, ones1 and ones2 are valid

slot_cycles and gap_cycles must be held steady during a conversion.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 18 50

   * - register
     - width
     - edge
     - reset value
     - contents
   * - state
     - 2
     - falling
     - IDLE
     - IDLE, GAP, SLOT or FINISH
   * - phase
     - 1
     - falling
     - 0
     - 0 in phase 1 (I), 1 in phase 2 (4I)
   * - slot
     - 3
     - falling
     - 0
     - slot of the phase, 0 to 4
   * - count
     - 12
     - falling
     - 0
     - cycles so far of the current gap or slot
   * - run
     - 1
     - falling
     - 0
     - output
   * - int_reset
     - 1
     - falling
     - 1
     - output
   * - unit_on
     - 5
     - falling
     - 00001
     - output
   * - ones1, ones2
     - 15
     - rising
     - 0
     - outputs
   * - code
     - 16
     - rising
     - 0
     - output
   * - done
     - 1
     - rising
     - 0
     - output

Conversion
----------

A conversion has two phases of five slots, and every slot is preceded by a gap. The falling edge
that sees start high in idle begins the first gap. In a gap run is low, so phi1 stays on, phi2
stays off and the integrator holds its charge. unit_on already carries the next slot's DEM state,
so the column settles in the gap. At the falling edge that ends the gap, run rises, and it stays
high for exactly slot_cycles cycles. The bit strobed after that edge is integrated in the same
cycle's phi2 and counted at its rising edge, and the last cycle of a slot integrates and counts
the last bit. A conversion with the specification's settings lasts 10 x (64 + 3200) = 32,640
cycles.

The first gap of each phase resets the integrator. int_reset is high through it and falls at the
edge where run rises. This gap lasts gap_cycles, but at least one cycle, so the integrator is
reset even with gap_cycles = 0. The later gaps of a phase keep int_reset low, so each phase is one
incremental conversion. With gap_cycles = 0 the five slots of a phase follow one another with run
held high, and unit_on changes at the falling edge where the next slot begins.

The DEM state rotates one unit a slot:

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 50

   * - slot
     - phase 1
     - phase 2
     - unit that differs
   * - 1
     - 00001
     - 11110
     - unit 1
   * - 2
     - 00010
     - 11101
     - unit 2
   * - 3
     - 00100
     - 11011
     - unit 3
   * - 4
     - 01000
     - 10111
     - unit 4
   * - 5
     - 10000
     - 01111
     - unit 5

run falls after the last slot of phase 2. At the next rising edge code is loaded with
ones1 - ones2 and done rises, for exactly one cycle. The controller is idle again one cycle after
run fell, and it takes a new start at the falling edge after that. ones1 and ones2 hold their
values until the first rising edge of the next conversion clears them, and code holds until the
next done. A start during a conversion is ignored, and a start held high starts one conversion
after another.

An asserted rst_n returns the controller to idle at once, whatever the clock does. run and done
are low, int_reset is high, unit_on is 00001, and the counts and code are zero.

Verification
------------

The logic bench (bench/run_logic.py, bench logic of the sign-off) runs the controller's
self-checking testbench around the real-number model in Verilator and its reset test in Icarus.
It prints each case's line, the total of failed checks as failures (row logic_bench) and the
unknown output bits after reset as reset_unknowns (row logic_reset), both limited to 0. Where a
build or a run fails, or a line is missing, it exits non-zero and prints neither figure.

The testbench (bench/logic_tb.sv) samples every output once a cycle, in the middle of clk high,
and keeps its own scoreboard, independent of the controller's code. In every conversion it checks:

* the length of every gap, gap_cycles, or one cycle at the start of a phase when gap_cycles is 0;
* int_reset high in at least one cycle of the first gap of each phase, and low in every later gap
  and in every slot;
* unit_on through each gap and slot against the DEM table above;
* exactly slot_cycles cycles with run high in each slot;
* done high for exactly one cycle after the last slot, and never in a gap or slot;
* ones1, ones2 and code against its own count of the bitstream in the cycles with run high;
* after done, run and done low and the results held for gap_cycles + 16 cycles;
* run, int_reset and unit_on changing only while clk is low.

Where a conversion loses its sequence (run never rises or falls, done never comes), the
testbench records the failure and resets the controller before the next case.

The model runs with ideal parameters and its noise off: the specification's capacitors, vref of
300 mV, an OTA gain of 1e9, no offsets, settle_rise and settle_fall of 1, and line resistances
of 1 ohm and a line time constant of 1 ps, small but positive so that no term of the model
divides by zero. The bench writes the DC levels of the ten DEM states to the model's parameter
file, and the testbench reads the same file to predict each phase's count as slot_cycles times the
sum of 1/2 + (V(COL) - V(REP))/vref over its five states. Because each phase starts from the
integrator's reset level, a first-order loop's count lies within one of that prediction, and the
testbench checks this in every full conversion with the model's own bitstream.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - case
     - settings
     - levels
     - checks beyond the scoreboard
   * - 1
     - slot 3200, gap 64
     - A and B
     - both phases within one count of the prediction
   * - 2
     - slot 3200, gap 0, the model's integrator started at +vswing (design review R6)
     - rail
     - as case 1
   * - 3
     - slot 4095, gap 64, bitstream forced to 1 (design review R7)
     - A
     - ones1 = ones2 = 20475 and code 0
   * - 4
     - slot 3200, gap 64, start pulsed in both first gaps, in the middle of a slot, at the end of
       two slots and in the cycle of done
     - A
     - the conversion ends as in case 1, and none follows
   * - 5
     - slot 3200, gap 64, rst_n asserted in the second slot of phase 2, then a new conversion
     - A
     - outputs at their reset values at once and through three cycles of reset, then as case 1

The levels are given as V(COL) - V(REP) in each DEM state, in mV:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - set
     - states 1 to 5 (phase 1)
     - states 6 to 10 (phase 2)
   * - A
     - +4.1, +6.3, +2.2, +5.0, +3.7
     - -31.5, -32.8, -30.9, -33.6, -32.2
   * - B
     - -97.0, -92.5, -101.3, -95.8, -99.1
     - +121.4, +118.0, +124.9, +119.6, +122.7
   * - rail
     - +18.5, +14.9, +21.2, +16.7, +19.8
     - -17.2, -19.6, -15.3, -18.8, -16.1

Set A is close to the sensor at room temperature, set B drives the loop near both ends of its
range with the signs reversed, and the rail set serves case 2. Cases 1 (set A), 3, 4 and 5 run in
one simulation, one after another without a reset between them, and case 1 with set B and case 2
each in their own, because the model reads its parameters once.

In case 2 the controller holds int_reset high from reset until the first slot, so the model's
integrator leaves its rail before phase 1 counts. The reset at the start of phase 2 is the one
that design review R6 asks for, and the scoreboard's int_reset check is what would catch its loss,
since a missing reset there moves a phase-2 count by two counts at most, which the prediction's
tolerance can hide.

The reset test (bench/reset_tb.sv) drives every input from time zero with rst_n low, releases
rst_n after three cycles and runs a conversion of 4-cycle slots and 2-cycle gaps with an
alternating bit. It samples the outputs twice a cycle and counts every output bit that was x or z
in any sample after reset. It prints no figure unless the conversion reached done.

The planted fault tests/faults/controller_stale_dem_index.patch computes the next slot's DEM state
from the slot register that is being advanced at the same edge, so the rotation lags by one slot.
It must fail logic_bench. The measurement code has its tests in tests/test_logic_bench.py, with a
stand-in model of known bitstreams in tests/cases/logic/.

In run C of the README's results (a clean-clone CI run of commit db01d46 on 2026-12-22), as in
the earlier run R of commit 9cd4a24, the logic bench printed failures = 0 and reset_unknowns = 0.
Case 1 counted 8227 and 6283 against 8227.20 and 6282.67 predicted with set A, and 2820 and 14470
against 2819.20 and 14470.40 with set B, and case 3 counted 20475 in both phases. The planted
fault gave 457 failed checks.

