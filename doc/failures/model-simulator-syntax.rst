Model code that one simulator refused
=====================================

What failed
  Icarus Verilog 13 refused the parameter file's tokenizer: the string method getc
  inside a condition gave "Method getc is not a string method". Verilator 5.046
  refused the testbench with the warnings INITIALDLY, for nonblocking assignments to
  rst_n and start in an initial block, and ZERODLY, for a clock whose half period was
  computed from clock_hz at run time.

Cause
  Icarus supports string indexing but not getc in every expression. Verilator treats
  its warnings as errors, and a delay that is not known when it compiles must be
  scheduled as if it could be zero. A scratch check also showed that $sscanf returns
  the number of items in Icarus but -1 in Verilator when a line has fewer items than
  the format, so neither count can tell a short line.

Fix
  The tokenizer indexes the string (line[i]) and splits each line itself, without
  $sscanf. The testbench changes start and rst_n with blocking assignments at the
  rising edge, half a period from the falling edge where the controller samples them,
  and runs a fixed 2.048 MHz clock in simulated time; the model's time base is
  clock_hz, so the clock period sets only the time axis.
