Virtual ground not settled at the end of phi2
=============================================

What failed
  The loop around the OTA crossed over at 2.4 to 3.0 MHz in phi2, so phi2's 235 ns
  were about four time constants. A transient of the whole top at typ left the
  virtual ground 0.9 mV off vcm when phi2 ended, 2.3 to 2.9 % of the step by sign
  (design review R18); the timing bench did not exist yet and did not measure that
  OTA. With every OTA branch at twice its current and the output zero at twice its
  frequency, the timing bench still read 0.57 % (rising step) and 0.53 % (falling)
  at slow_cold and 0.60 % and 0.57 % at slow_hot, over the 0.5 % the bench holds.

Cause
  The crossover in phi2 is set by the input pair's transconductance over the load,
  which the output zero's 200 fF dominates below the zero. A second, slower part of
  the settling followed the zero network, whose capacitor the OTA must charge
  through the zero resistor.

Fix
  The OTA's input diode is a third of the folding sources' width instead of
  their ratio at first cut, so every branch runs at three times iota's density
  (tail 3 uA at 27 C), and the zero resistor is 50 kohm, which moves the zero to
  16 MHz. The loop now crosses over at 4.6 to 6.4 MHz in phi2 and keeps 64.7 deg or
  more in reset. The OTA takes 22.8 uW at typ instead of 9.1 uW. A smaller zero
  capacitor (150 fF at 100 kohm) gave the same crossover at a third of the extra
  power but left only 63 deg in reset at slow_cold and fast_cold, too close to the
  limit for the passives' crossings.
