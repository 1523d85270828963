Modulator offset of about -10 mV in the chain
=============================================

What failed
  The first whole chain run at typ counted 74 ones in phase 1 against 79.96 predicted
  from the DC levels, 6 counts short of the +-4 limit. The offset run, with the
  integrator's input plate on REP in both phases, also counted 74, an offset of
  -11 mV at the modulator input. Each of the five slots lost about one count. The
  integrator bench of the same blocks, driven by ideal phases with 2 ns edges, had
  read -0.29 mV.

Cause
  One slot of the offset run, with the integrator's output read at its end, gives
  -4.9 mV a cycle at the output, or -9.8 mV at the input: a charge of about 0.5 fC a
  cycle into Cint. The reference switches settle within the phase and the OTA's own
  offset is 11 uV. The comparator's 7 mV skew is not a cause either: it shifts the
  integrator's working level, not the charge that each cycle moves. What is left is the
  channel charge of the right-plate switches at the virtual ground, whose turn-on and
  turn-off shares no longer cancel in the chain; the integrator bench differed in its
  ideal phases, vcm and bias, and which of these upsets the balance is not settled.

Fix
  The first segment of the offset deck from the whole run of commit 7c52daf was run
  again by hand with one change each. The offset at the modulator input comes from
  the slot's ones and the integrator's output at the slot's end against its reset
  level:

  ========================================================  ==========
  change                                                    offset
  ========================================================  ==========
  none                                                      -9.8 mV
  early phases' drivers slowed to edges of about 2 ns       -21.6 mV
  pmos halves of the phi2e switches taken out               -21.6 mV
  pmos halves of the phi2e switches 0.45 um wide, not 0.3   -4.6 mV
  pmos halves of the phi2e switches 0.6 um wide             +0.9 mV
  ========================================================  ==========

  The nmos halves' charge is only partly taken back by the pmos halves, so the pmos
  halves of the switches at the virtual ground are now 0.6 um wide, twice the nmos
  width. In run D, an earlier clean-clone CI run, the offset run counted 80 of 160 ones at
  typ, slow_hot and slow_cold and 79 at fast_cold, 0.0 and -1.9 mV, and the
  conversion at typ counted 80 and 61 ones against 79.96 and 60.56 predicted.

  That first run also carried a fault of the bench (failure note 'Controller outputs
  lost at a segment's start'): at each segment's start the bridges read 0 V in the
  operating point, and in phase 2 int_reset fell 4.75 periods into the first gap
  instead of at its end. How much of its counts these moved was not measured.
