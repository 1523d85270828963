Controller's first floorplan too small
======================================

What failed
  The first floorplan, a 140 um die with a 100 um core, stopped global placement
  with GPL-0301: the cells would fill 101.9 % of the core.

Cause
  Synthesis gives 595 cells and 8,578 um2, about twice the 300 cells that the
  plan expected. The 74 registers (sg13g2_dfrbpq_1, 49 um2 each) take 42 % of
  the area. The three 15- and 16-bit registers for ones1, ones2 and code, with
  their adders and the subtractor, make most of the rest.

Fix
  A 170 um die with the core from 20 to 150 um. The finished block holds 727
  cells of 9,736 um2, 60 % of the core, with 20 um around it for the power ring.
