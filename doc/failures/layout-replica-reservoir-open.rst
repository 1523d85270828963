Replica reservoir left open in the first layout
===============================================

What failed
  The first extraction of the bias array did not match the schematic: the rep port
  lacked its cap_cmim top plate, and the layout had a net of its own holding only
  that top plate.

Cause
  Both via stacks to the reservoirs were drawn at the height of the col line, while
  the rep line runs 1.5 um higher so that it can pass the col stack. The rep line
  ended beside its stack without touching it.

Fix
  Each stack is centred on its own line.
