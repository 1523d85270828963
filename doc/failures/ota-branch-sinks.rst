OTA branch sinks that starve the mirror
=======================================

What failed
  With branch sinks of 6/20 um beside a 0.3/3 um mirror at slow_hot, the mirror carried 25 pA,
  the diode node sat at 0.28 V and the offset was -808 uV. Later, sinks drawn 40 um long while
  their bias diode stayed 20 um long took far less than their share, so the mirror carried much
  more of the branch and the OTA's flicker coefficient at slow_hot rose from 1.7e-12 to
  4.9e-12 V2.

Cause
  The sinks are current sources beside the mirror's diode device, so the mirror carries only
  the branch current less the sink's. Sinks that need more than the branch turn the mirror off;
  sinks not at their diode's length do not copy its current.

Fix
  Sinks at the bias diode's length (20 um) and 2.5 times its width, 1.3 uA of each 2 uA branch
  at 27 C. The mirror keeps 0.54 to 0.89 uA at every corner.
