Front end at DC slowed by the level shifters and the OTA
========================================================

What failed
  With the unit steering through level_up and the whole OTA on iota as a follower at vcm,
  one run of the trim bench (the front end at DC in its ten DEM states at three
  temperatures) took 35 CPU seconds at typ instead of 4.5, and the sign-off runs it 270
  times. Its DC sweeps took 14,216 Newton iterations against 2,966.

Cause
  Each change of DEM state flips two or more level shifters, and a latch flipping in a DC
  sweep needs some 250 iterations of the whole front end, where a state change without
  them needed 66; ngspice fell back to gmin stepping at half of the thirty points. The
  OTA as a follower added its own high-gain loop to every one of those iterations and
  quadrupled the sweep's first operating point. Tying the OTA's output to vcm instead
  moved vcm and vrst by 61 mV, because the OTA then drove the divider.

Fix
  Only the OTA's input leg carries iota, so it is a subcircuit of its own in
  spice/ota.sp (ota_input_leg), which the OTA instantiates and the front end's benches
  hang on iota. A trim run takes 12 CPU seconds at typ. The level shifters stay in the
  steering; looser tolerances, noopiter, longer iteration limits, a teraohm shunt and
  smoother logic steps between states were tried and none cut the sweep's cost.
