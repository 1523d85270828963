Controller flow
===============

The controller (rtl/controller.sv) is placed and routed by the stock OpenROAD flow scripts of
the machine (``$FLOW_HOME``) on the ihp-sg13g2 platform, with sg13g2_stdcell at 1.2 V.
``make flow`` runs flow/flow.sh, which calls the flow's own Makefile with flow/config.mk and
flow/controller.sdc, from the RTL to the finished database. Every folder of the run lies
under build/flow (``WORK_HOME``), and nothing under ``$FLOW_HOME`` is written. The script
starts from an empty build/flow, takes ``NUM_CORES`` from the environment (2 unless set) and
exits non-zero when any step of the flow fails or no finished database is left.

The RTL is read by the slang reader of Yosys, because the flow's default reader stops at the
function dem_state (failure note 'Flow's Verilog reader stopped on the controller').
Registers on the falling edge are mapped to sg13g2_dfrbpq_1 behind a clock inverter each.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - setting
     - value
     - reason
   * - clock
     - clk, 488.28125 ns (2.048 MHz)
     - the specification's clock
   * - uncertainty
     - 0.2 ns setup, 0.05 ns hold
     - margin for the jitter and skew of the sensor's clock, which are not known here
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both in every repair
     - the flow repairs one corner unless given both
   * - derate
     - 0.95 early, 1.05 late, cells and nets (set_timing_derate in the SDC)
     - the specification's 5 %
   * - hold margin
     - HOLD_SLACK_MARGIN 0.1 ns
     - leaves hold slack after the final extraction
   * - die and core
     - 170 um square, core from 20 to 150 um, PLACE_DENSITY 0.6
     - the cells fill 60 % of the core, and the power ring needs 20 um around it
   * - pins
     - the analog's ports on the right, the sensor's inputs on the left, code and done at the
       bottom, ones1 and ones2 at the top (flow/pins.tcl)
     - short wires to the level shifters
   * - clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 50 um
     - Liberty's fanout limit of 8 holds on the tree too (failure note 'Clock root over the
       fanout limit')
   * - routing tracks
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, 0.3 of each layer reserved in global
       routing (flow/tracks.tcl, flow/fastroute.tcl)
     - the platform's tracks miss the cells' grid (failure note 'Slow pin access in the
       controller's flow')
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells, no metal fill
     - the decap cells have been seen to break rule M1.b of the kit's DRC deck
   * - seed
     - OR_SEED 1
     - the router's seed, the only one of the flow

Two runs of the same sources on two cores gave databases with the same checksums at every step
from the clock tree on.

Port timing
-----------

The controller sits between the image sensor's 1.2 V logic and the analog's level shifters.
Every input is driven by an sg13g2_buf_2 (clk by an sg13g2_buf_4), and every output carries
10 fF. The delays count from the edges of clk at the block's clk pin.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 40

   * - ports
     - edge
     - delay
     - reason
   * - start, slot_cycles, gap_cycles, rst_n
     - rising
     - 97.66 ns max, 0 min
     - launched by the sensor's registers on the rising edge with a fifth of the period for
       their logic and wires; the controller samples them on the falling edge
   * - bitstream
     - falling
     - 100 ns max, 1 ns min
     - from level_down; the strobe comes at least 1 ns after phi2 falls, and the comparator's
       target is a 1 mV decision within 50 ns at slow_cold
   * - code, ones1, ones2, done
     - rising
     - 97.66 ns max, 0 min
     - captured by the sensor on the rising edge
   * - run, int_reset, unit_on
     - falling
     - 4 ns max from the falling edge (set_max_delay), 0 min
     - to level_up, which delays them as much as it delays the phase generator's clock; they
       must change within the non-overlap window that opens when clk falls (the phase
       generator's target is at least 5 ns at fast_cold), as in the co-simulated chain

The removal check of rst_n is not timed (set_false_path -hold). The sensor releases rst_n only
while start is low, and then every register's next state equals its reset state, so a release
near a clock edge cannot change any register. Its recovery check is timed with the sensor's
input delay.

Timing and violations
---------------------

flow/report.py is the command bench "flow" of signoff/pixtherm.toml. It reads the flow's own
folders, libraries and extraction rules through the flow's Makefile (``print-`` targets) and
judges build/flow/results/ihp-sg13g2/controller/base/6_final.odb. For each of the slow and the
fast corner it starts one openroad session (flow/timing.tcl) that loads that corner's Liberty
alone, reads flow/controller.sdc, propagates the clock, extracts the parasitics of the routed
wires with the platform's OpenRCX rules and prints the worst setup and hold slack, recovery and
removal included. A third session (flow/antenna.tcl) runs check_antennas on the same database.
The router's violations are the entries of its last report (5_route_drc.rpt), which must agree
with the last count in its log.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - meaning
   * - setup_slack_ns
     - worst setup or recovery slack of the two corners
   * - hold_slack_ns
     - worst hold slack of the two corners
   * - violations
     - the router's violations plus the nets that check_antennas finds
   * - setup_slack_slow_ns and the like
     - each corner's slacks, and route_drc_violations, antenna_violations and each corner's
       slew, capacitance and fanout violations (electrical_violations_slow, _fast), which no
       row judges

The bench fails and prints no figure when the database, the router's report or log, a line of
openroad's output or a corner is missing, when check_setup reports anything (an unclocked
register, an unconstrained endpoint, a port without a delay) or when a slack is so large that no
path was timed.

The platform has one set of extraction rules, so both corners see the same wire parasitics,
and only the 5 % derate moves the wires between them. Neither KLayout's DRC nor LVS runs on the
controller's GDS.

Power
-----

flow/power.py gives the controller's power at typical from the routed netlist (6_final.v). It
is a function, ``controller_power_uw(flow_dir, bits_file, work_dir)``, and a command
(``python3 flow/power.py FLOW_DIR BITS_FILE WORK_DIR``) that prints ``controller_uw``,
``slot_uw`` and ``gap_uw``. ``make flow_power`` runs it on bits from an ideal first-order
delta-sigma modulator with a ones density of 0.55.

The bench flow/power_bench.sv runs one conversion of the routed netlist in Icarus Verilog with
32-cycle slots and 16-cycle gaps, 481 clock cycles in all. The bits file holds one bit a line,
0 or 1, and line k is the bit of cycle k, counted from the falling edge that samples start. Each
bit is applied 10 ns after its falling edge, as the comparator's would be. A file shorter than
the conversion fails. The cells are modelled from the functions of the typical Liberty by Yosys
at each run, because Icarus cannot compile the kit's own models (failure note 'Icarus refused
the kit's cell models'). The models have no delay, so glitches are not counted. The bench counts
the ones where run is high at a rising edge, and the run fails unless ones1, ones2 and code of
the routed controller agree with that count.

The conversion's VCD is cut into ten gap windows, ten slot windows and the closing cycle, in
which code is formed and which counts as gap. Each window is read by OpenSTA's read_vcd, which
must annotate every pin, and report_power gives its power with the typical Liberty (1.2 V,
25 C) and the extracted parasitics. The slot and the gap figures are the windows' powers
weighted by their durations, and the conversion's average weights them by the specification's
3200 slot cycles and 64 gap cycles:

    controller_uw = (3200 slot_uw + 64 gap_uw) / 3264

The time between conversions is not counted.

Results
-------

Figures of ``NUM_CORES=2 make flow``, then ``python3 flow/report.py`` and ``make flow_power``,
on 2026-12-21, on the sources of commit f23504c.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - note
   * - wall time of make flow
     - 231 s
     - two cores; the flow's steps 175 s, of which detailed routing 118 s
   * - cells after synthesis
     - 595, 8,578 um2
     - 74 registers, 42 % of the area
   * - cells of the finished block
     - 727, 9,736 um2
     - 60 % of the core, with 27 clock buffers and 33 clock inverters
   * - setup slack, slow / fast
     - 2.785 / 3.369 ns
     - both on run, int_reset or unit_on against their 4 ns; every other path keeps over
       140 ns
   * - hold slack, slow / fast
     - 0.356 / 0.120 ns
     - between registers of the falling edge
   * - violations
     - 0
     - router 0, antenna 0; slew, capacitance and fanout 0 at both corners
   * - slot_uw
     - 15.09 uW
     -
   * - gap_uw
     - 14.59 uW
     -
   * - controller_uw
     - 15.08 uW
     - against the controller's 20 uW in the architecture's power budget

Internal power, most of it in the registers and the clock tree, which switch every cycle, is
about four fifths of the total, so the figures move little with the bits. The same netlist with a phase 1 density of 0.6
and a phase 2 density of 0.4 (ones1 96, ones2 64) gave 15.03 uW.
