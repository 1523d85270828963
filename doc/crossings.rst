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
     - start-up delay, the worst of the 1 us and 5 ms supply ramps and the start from the dead
       state (the bias_startup row), unit current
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
   * - level_up, phase_generator, level_down, reference_mux, integrator
     - timing (bench/timing.sp through bench/run_timing.py)
     - strobe after phi2 (late) falls, bit settled before phi1e rises, the virtual ground's
       step left when phi2e opens, by sign

The front-end testbench stands in for the ratio testbench. The ratio testbench prints only the
DEM-averaged ratio error and the unit spread, which say nothing of the levels or the sinks'
headroom without mismatch, and its 30 mismatch samples took 187 CPU seconds at typ.

The OTA testbench biases each loop-gain copy from its own bias block, so the passives' corner
reaches the OTA's bias current. The comparator testbench uses no resistor or capacitor of the
kit, so its passive crossings repeat slow_cold and fast_cold.

The integrator is run at the crossings inside the timing testbench, a transient of the whole
analog top over ten clock periods with run high, whose residual at the end of phi2 is the
integrator's settling. Its own modulator testbench had not finished at typ after 1,225 CPU
seconds, so ``make crossings`` leaves it out.

Results
-------

The table below is the output of scripts/crossings.py for the run ``make crossings`` of
2026-12-21, 19:23 UTC, on the sources of commit 5813736 (run Y), which ran beside the chain's
checks and finished in about 14 minutes of wall time, two simulations at a time. The timing
testbench went on past stopped runs at fast_cold and fast_hot_low (twice each) and
fast_cold_wcs (once), each time with gear. Run X of commit 391fde9, with the timing testbench's
earlier sixteen periods and its trapezoidal retries, met every row as well.

=============================  =========================  =================  =================  ===================  =================  =================  =================  ===================
block                          figure                     slow_cold          fast_hot_low       slow_cold_bcs        fast_cold_wcs      typ                slow_hot           fast_cold
=============================  =========================  =================  =================  ===================  =================  =================  =================  ===================
bias                           start-up delay (us)        17.1               7.42               12.9                 14.5               11.3               11.5               10.8
bias                           unit current (nA)          38.5               65                 47.5                 39.9               50.2               52.5               49.2
ota                            least phase margin (deg)   70.3               65.4               65.3                 68.8               69.2               73.5               64.8
ota                            crossover in reset (MHz)   12.8               13                 13.5                 14.1               13.2               11.3               14.8
ota                            DC gain (dB)               96                 84                 93.2                 101                96                 84.3               100
pixel, pixel_bank, bias_array  delta-V slope (uV/K)       116                118                118                  116                117                116                118
pixel, pixel_bank, bias_array  curvature (C)              -0.0298 to 0.0609  -0.0362 to 0.0702  -0.0393 to 0.0758    -0.0308 to 0.0618  -0.0332 to 0.0655  -0.0298 to 0.0609  -0.038 to 0.0725
pixel, pixel_bank, bias_array  column level at 4I (V)     0.719              0.871              0.714                1.05               0.913              0.795              1.05
comparator                     trip point (mV)            4.57               5.66               4.57                 7.54               6.13               4.88               7.54
comparator                     decision at 1 mV (ns)      1.44               1.5                1.44                 0.936              1.29               1.89               0.936
clock path                     strobe after phi2 (ns)     2.2                2.11               1.97                 1.46               1.93               2.94               1.31
clock path                     bit before phi1e (ns)      5.73               6.34               4.92                 4.08               5.44               8.43               3.55
integrator                     phi2 residual by sign (%)  0.0789 to 0.0887   0.00154 to 0.0119  -0.00441 to 0.00973  0.0403 to 0.0534   0.00937 to 0.0154  0.0766 to 0.104    -0.00212 to 0.00405
=============================  =========================  =================  =================  ===================  =================  =================  =================  ===================

In the same run signoff judged the rows that these testbenches print at all seven corners, on
the schematic (the bias array extracted): bias_startup was met with 17.1 us at worst
(slow_cold, from the dead state), ota_phase_margin with 64.75 degrees at worst (fast_cold),
strobe_after_phi2 with 1.31 ns (fast_cold), bit_before_phi1e with 3.55 ns (fast_cold) and
phi2_settling with 0.104 % (slow_hot). curvature, whose locked row holds at typ only, stayed
within +-0.076 C at every corner. The curvature of slow_cold and slow_hot is the same because
the front-end testbench sweeps the temperature itself.

No block run here stops working at a crossing, and none misses a row. The passive crossings
cost the OTA little: its least margin stays at fast_cold, with 65.3 degrees at slow_cold_bcs,
where the zero moves up, and 68.8 degrees at fast_cold_wcs. The column is lowest at
slow_cold_bcs (0.714 V at 4I), where the bcs rppd raises the unit current by 24 % over
slow_cold. The comparator decides within 1.9 ns everywhere, and the clock path keeps at least
1.3 ns before the strobe and 3.5 ns before phi1e.

Open
----

The integrator's own modulator testbench is not run at the crossings, because it did not finish
at typ in 1,225 CPU seconds; the integrator is seen there through the timing testbench and the
OTA's loop gain in its network. The chain itself runs at the four locked corners only.

Running
-------

``make crossings`` empties build/crossings, runs ``signoff sim bench/crossings.toml`` with the
benches and corners named in the Makefile, two simulations at a time, and writes
build/crossings/run.txt (the command, the date and the sources), sim.log (all that signoff
printed) and table.rst. It exits non-zero when signoff sim does or when a testbench printed no
figure that the table expects. One testbench at one corner runs with, for example,
``signoff sim bench/crossings.toml ota --corner slow_cold_bcs -j 1``.
