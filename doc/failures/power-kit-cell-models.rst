Icarus refused the kit's cell models
====================================

What failed
  The first gate-level run of the routed controller did not compile. Icarus
  Verilog 13 stopped on the kit's sg13g2_stdcell.v with "sorry: ifnone with an
  edge-sensitive path is not supported", once for each such line of the specify
  blocks, and wrote no simulation.

Cause
  The kit's models time every cell in specify blocks that Icarus cannot parse. Its
  registers also take their data and clock through the delayed signals of
  $setuphold, so the specify blocks cannot simply be dropped.

Fix
  flow/power.py models the cells from the functions in the typical Liberty file,
  through Yosys's read_liberty (with -ignore_miss_func, because the clock gate
  sg13g2_lgcp_1 has no function), and writes them into its work folder at each
  run. The models have no delay. Every clock buffer is a continuous assignment, so
  all registers of one edge sample before any of them changes. The bench counts
  the bitstream's ones itself and the run fails unless the routed controller's
  ones1 and ones2 agree with that count.
