Crossings
=========

The locked corners pair ss transistors with worst-case (wcs) resistors and capacitors and ff
transistors with best-case (bcs) ones, each at one supply and one temperature. The
specification's ranges also allow the crossings of these, and before the corners count as
closed each block's shortest testbench runs once at every crossing. These runs stay outside
CI. Their configuration is bench/crossings.toml, which includes the sign-off configuration
(and so its cells, benches and locked corners) and adds the crossing corners and two benches
that the sign-off does not run.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdda (V)
     - vddd (V)
     - temperature (C)
     - resistors, capacitors
     - HBT
     - kind
   * - slow_cold
     - ss
     - 3.0
     - 1.08
     - -20
     - wcs
     - wcs
     - crossing (slow and cold) and locked
   * - fast_hot_low
     - ff
     - 3.0
     - 1.08
     - 85
     - bcs
     - bcs
     - crossing (fast and hot at low supply)
   * - slow_cold_bcs
     - ss
     - 3.0
     - 1.08
     - -20
     - bcs
     - wcs
     - crossing (passives against transistors)
   * - fast_cold_wcs
     - ff
     - 3.6
     - 1.32
     - -20
     - wcs
     - bcs
     - crossing (passives against transistors)
   * - typ, slow_hot, fast_cold
     -
     -
     -
     -
     -
     -
     - locked, for comparison

Each passive crossing is a locked corner with its resistors and capacitors turned, so its
column differs from that corner's by the passives alone. slow_cold is taken for ss with bcs
passives because it keeps the least OTA phase margin of the locked corners. With bcs
passives the rhigh sheet resistance is 1020 instead of 1700 ohm/sq and cap_cmim is 0.9
instead of 1.1 times typical, so the 150 kohm, 200 fF zero at the OTA output moves about
twice as high, away from the mirror pole that it is placed to offset. rppd is 18 % lower as
well, which raises the PTAT bias current at the lowest supply and lowers the column. fast_cold
is taken for ff with wcs passives because its transistors are the fastest at the highest
supply, so the loop crosses over highest while the wcs zero sits at its lowest frequency, and
the wcs rppd lowers the bias current. The HBT corner follows the MOS corner, since no
block uses a bipolar. vddd reaches only the clock path.

Benches
-------

.. list-table::
   :header-rows: 1

   * - block
     - testbench
     - figures
   * - bias
     - startup
     - start-up delay after the 1 us and 5 ms supply ramps (the bias_startup row), unit current
   * - ota
     - ota
     - least phase margin of phi2, phi1 and reset (the ota_phase_margin row), crossover in
       reset, DC gain
   * - pixel, pixel_bank, bias_array
     - frontend
     - slope and curvature of the DEM-averaged delta-V over the bench's own sweep from -20 to
       85 C at the corner's process, supply and passives, column level at 4I at the corner's
       temperature
   * - comparator
     - comparator (bench/comparator_decision.sp)
     - trip point, slowest of three decisions at 1 mV beyond the trip point
   * - integrator
     - modulator (bench/integrator_modulator.sp)
     - not run, see below
   * - level_up, phase_generator, level_down, reference_mux
     - timing (bench/timing.sp)
     - not built yet, see below

The front-end testbench stands in for the ratio testbench. The ratio testbench prints only the
DEM-averaged ratio error and the unit spread, which say nothing of the levels or the sinks'
headroom without mismatch, and its 30 mismatch samples took 187 CPU seconds at typ.

The OTA testbench feeds the OTA from a behavioural PTAT current rather than from the bias
block, so rppd's corner does not reach the OTA's bias in these runs. The comparator testbench
uses no resistor or capacitor of the kit, so its passive crossings repeat slow_cold and
fast_cold.

The integrator's modulator testbench was started at typ on 2026-12-21 and had not finished
after 1,225 CPU seconds, when it was stopped. That is more than the other four testbenches
take at all seven corners together, so ``make crossings`` leaves it out and the integrator is
seen at the crossings only through the OTA's loop gain in its network.

The clock path's timing testbench, with the figures strobe_after_phi2_ns, bit_before_phi1e_ns
and the residuals at the end of phi2, does not exist yet. Once it is a bench of the sign-off
configuration, bench/crossings.toml has it too, and adding ``timing`` to
``CROSSINGS_BENCHES`` in the Makefile runs it at the crossings. Its two rows in the table below
read "not run" until then, and its residual figures must be added to the figure list of
scripts/crossings.py when their names are known.

Results
-------

The table below is the output of scripts/crossings.py for the run ``make crossings`` of
2026-12-21, 12:22 UTC, on the sources of commit 5803e39. It took 224 s of wall time and
437 CPU seconds, two simulations at a time.

=============================  =========================  =================  =================  =================  =================  =================  =================  ================
block                          figure                     slow_cold          fast_hot_low       slow_cold_bcs      fast_cold_wcs      typ                slow_hot           fast_cold
=============================  =========================  =================  =================  =================  =================  =================  =================  ================
bias                           start-up delay (us)        7.02               1.25               3.34               4.68               3.13               3.79               2.14
bias                           unit current (nA)          38.5               65                 47.5               39.9               50.2               52.5               49.2
ota                            least phase margin (deg)   69.2               73.9               72                 68                 74.5               77                 71.3
ota                            crossover in reset (MHz)   7.95               6.09               6.65               8.37               7.22               6.98               7.01
ota                            DC gain (dB)               99.1               92.8               99.1               101                97.2               91.7               101
pixel, pixel_bank, bias_array  delta-V slope (uV/K)       116                118                118                116                117                116                118
pixel, pixel_bank, bias_array  curvature (C)              -0.0298 to 0.0609  -0.0362 to 0.0702  -0.0393 to 0.0758  -0.0308 to 0.0615  -0.0332 to 0.0655  -0.0298 to 0.0609  -0.038 to 0.0725
pixel, pixel_bank, bias_array  column level at 4I (V)     0.719              0.871              0.714              1.05               0.913              0.795              1.05
comparator                     trip point (mV)            4.57               5.66               4.57               7.54               6.13               4.88               7.54
comparator                     decision at 1 mV (ns)      1.44               1.5                1.44               0.936              1.29               1.89               0.936
integrator                     modulator offset (mV)      not run            not run            not run            not run            not run            not run            not run
integrator                     converted 36 mV step (mV)  not run            not run            not run            not run            not run            not run            not run
clock path                     strobe after phi2 (ns)     not run            not run            not run            not run            not run            not run            not run
clock path                     bit before phi1e (ns)      not run            not run            not run            not run            not run            not run            not run
=============================  =========================  =================  =================  =================  =================  =================  =================  ================

In the same run signoff judged the rows that these testbenches print at all seven corners, on
the schematic: bias_startup was met with 7.02 us at worst (slow_cold), ota_phase_margin with
67.95 degrees at worst (fast_cold_wcs), and curvature, whose locked row holds at typ only,
stayed within +-0.076 C at every corner. The curvature of slow_cold and slow_hot is the same
because the front-end testbench sweeps the temperature itself.

No block run here stops working at a crossing, and none misses a row. The OTA keeps its least
margin at fast_cold_wcs, 1.2 degrees below slow_cold and 3.4 degrees below fast_cold, where
the reset loop crosses over at its highest frequency. At slow_cold_bcs the margin is 2.8
degrees above slow_cold, so the zero moving up costs no margin in this testbench. The column
is lowest at slow_cold_bcs (0.714 V at 4I), where the bcs rppd raises the unit current by
24 % over slow_cold. The comparator decides within 1.9 ns everywhere, against the 50 ns at
1 mV that the architecture's block table sets at slow_cold.

Open
----

The crossings are not closed while these stand:

* The integrator is not run at any crossing, because its modulator testbench did not finish
  at typ in 1,225 CPU seconds.
* The clock path is not run at any crossing, because its timing testbench does not exist yet.
* The OTA figures do not include the bias block's spread, because the OTA testbench biases the
  OTA from a behavioural current.
* The start-up figures cover the two supply ramps only. The start from the dead state at full
  supply is not in the start-up testbench yet.

Running
-------

``make crossings`` empties build/crossings, runs ``signoff sim bench/crossings.toml`` with the
benches and corners named in the Makefile, two simulations at a time, and writes
build/crossings/run.txt (the command, the date and the sources), sim.log (all that signoff
printed) and table.rst. It exits non-zero when signoff sim does or when a testbench printed no
figure that the table expects. One testbench at one corner runs with, for example,
``signoff sim bench/crossings.toml ota --corner slow_cold_bcs -j 1``.
