Verilator build of the model
============================

What failed
  The first Verilator build of the model and its testbench took 1 minute 59 seconds
  of wall time and 3.6 CPU minutes on two jobs, far too long for the model's tests,
  which build it once and must stay under a minute. Verilator wrote 1.2 million lines
  of C++, almost all of it in the initial block.

Cause
  The parameter file's 62 names were made by a function of the key's index, with a
  case and $sformatf, and every look-up looped over all 62 indices. Verilator unrolls
  a loop of constant bound up to 64 passes and inlines every function, so each of the
  some 60 look-ups became 62 copies of the name function.

Fix
  The names are written once into a string array, and the look-up loops up to a
  variable count, which Verilator leaves as a loop. The generated C++ is 8,500 lines,
  and the build takes 10 to 15 s of wall time on two jobs, mostly the Verilator
  runtime's own sources.
