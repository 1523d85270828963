Comparator decisions slowed by their own kickback
=================================================

What failed
  In the first timing bench at typ one decision of eleven took 5.7 ns where the
  others took 0.2 to 0.5 ns, although the integrator's output stood 15 mV from vcm
  when the strobe rose, and the bit settled 0.1 ns after phi1e rose.

Cause
  When the strobe rises, the StrongARM's input devices pull their drains down and
  kick the integrator's output through their gate-drain capacitance. The output is
  held only by the OTA, so it moved by about 30 mV within the first nanosecond,
  while vcm on the other input stays on its 4 pF. The comparator then decided on an
  input of a few millivolts.

Fix
  None in the circuit. A late decision only moves cfb's left plate from one
  reference to the other early in phi1, while its right plate is on vcm, so no
  charge reaches the integrator. The phase generator's delay line is ten stages
  instead of eight, so phi1e rises about 9 ns after clk falls, and the timing bench
  times the bit only for comparator inputs of 10 mV or more at the strobe. It
  prints how many strobes it left out (small_inputs).
