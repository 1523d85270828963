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
   * - sf_cold_high
     - sf
     - 3.6
     - 1.08
     - -20
     - wcs
     - wcs
     - crossing (the level shifter's strongest contention, design review R25)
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
passives because the OTA's loop there is slowest while the bcs lead network's zero (1 pF of
cap_cmim through 20 kohm of rppd on the inverting input) moves up, away from the crossover that
it is placed to lead; rppd is 18 % lower as well, which raises the PTAT bias current at the
lowest supply and lowers the column. fast_cold is taken for ff with wcs passives because its
transistors are the fastest at the highest supply, so the loop crosses over highest while the
wcs zero sits at its lowest frequency, and the wcs rppd lowers the bias current. sf_cold_high
pairs slow nmos pull-downs in the level shifters with fast pmos latches at the highest analog
supply, in the cold, with slow_cold's passives. The HBT corner follows the MOS corner, since no
block uses a bipolar. vddd reaches the clock path and the level shifters.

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
   * - level_up
     - level_up (bench/level_up.sp)
     - the clock shifter's rising and falling delays, loaded by the phase generator, at vddd
       0.95 V (the level_up_delay row's condition), 50 % of vddd at its input to 50 % of vdda
       at its output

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
2026-12-22, 13:53 UTC, on the sources of commit 6458998 (run E), which ran with nothing else
beside it and finished in about 6 minutes of wall time, two simulations at a time. The timing
testbench went on past stopped runs at slow_cold (twice) and sf_cold_high (once), each time
with gear. The level shifter's delays are at vddd 0.95 V, the level_up_delay row's condition;
its folders carry that condition in their names. The same command on commit 7e8e3bc ran every
simulation with the same figures, and its table failed there because the script did not yet
read those folders.

=============================  ================================  =================  ==================  =================  ================  ================  =================  =================  ==================
block                          figure                            slow_cold          fast_hot_low        slow_cold_bcs      fast_cold_wcs     sf_cold_high      typ                slow_hot           fast_cold
=============================  ================================  =================  ==================  =================  ================  ================  =================  =================  ==================
bias                           start-up delay (us)               17.3               7.54                13                 14.6              15.9              11.5               11.7               10.9
bias                           unit current (nA)                 38.5               65                  47.5               39.9              39.8              50.2               52.5               49.2
ota                            least phase margin (deg)          78.5               76.5                75.4               78.2              78.3              77.5               79.4               75.1
ota                            crossover in reset (MHz)          3.44               4.19                4.24               3.78              3.72              3.92               3.33               4.63
ota                            DC gain (dB)                      106                99.5                106                108               108               105                102                107
pixel, pixel_bank, bias_array  delta-V slope (uV/K)              123                123                 124                123               123               123                123                123
pixel, pixel_bank, bias_array  curvature (C)                     -0.0325 to 0.0586  -0.0371 to 0.0665   -0.0415 to 0.0741  -0.0275 to 0.05   -0.03 to 0.0545   -0.0334 to 0.0602  -0.0325 to 0.0586  -0.0354 to 0.0638
pixel, pixel_bank, bias_array  column level at 4I (V)            0.719              0.871               0.714              1.05              0.988             0.913              0.794              1.05
comparator                     trip point (mV)                   4.57               5.66                4.57               7.54              7.23              6.13               4.88               7.54
comparator                     decision at 1 mV (ns)             1.44               1.5                 1.44               0.936             1.12              1.29               1.89               0.936
clock path                     strobe after phi2 (ns)            2.21               2.11                1.96               1.46              1.63              1.92               2.96               1.31
clock path                     bit before phi1e (ns)             5.79               6.15                4.98               4.09              4.36              5.41               8.44               3.51
integrator                     phi2 residual by sign (%)         0.0378 to 0.0403   -0.00101 to 0.0253  -0.0225 to 0.0165  0.0204 to 0.0383  0.0231 to 0.0409  0.0162 to 0.0229   0.0506 to 0.0511   -0.0195 to -0.0141
level_up                       clock shifter rising delay (ns)   0.703              0.463               0.703              0.389             0.643             0.543              0.765              0.389
level_up                       clock shifter falling delay (ns)  1.31               1.16                1.31               0.789             1.07              1.1                1.59               0.789
=============================  ================================  =================  ==================  =================  ================  ================  =================  =================  ==================

In the same run signoff judged the rows that these testbenches print at all eight corners, on
the schematic (the bias array extracted): bias_startup was met with 17.3 us at worst
(slow_cold, from the dead state), ota_phase_margin with 75.1 degrees at worst (fast_cold),
ota_gain_vcm, ota_gain_high and ota_gain_low with 99.5, 100.2 and 98.3 dB at worst
(fast_hot_low), strobe_after_phi2 with 1.31 ns (fast_cold), bit_before_phi1e with 3.51 ns
(fast_cold), phi2_settling with 0.051 % (slow_hot) and level_up_delay with 1.59 ns (slow_hot).
curvature, whose locked row holds at typ only, stayed within +-0.075 C at every corner. The
curvature of slow_cold and slow_hot is the same because the front-end testbench sweeps the
temperature itself.

No block run here stops working at a crossing, and none misses a row. The OTA keeps 75.4 degrees
or more at every crossing, with 75.4 at slow_cold_bcs, where the lead network's zero moves up,
and 78.2 at fast_cold_wcs; its gain stays at 98 dB or more over +-150 mV. The column is lowest at
slow_cold_bcs (0.714 V at 4I), where the bcs rppd raises the unit current by 24 % over
slow_cold. The comparator decides within 1.9 ns everywhere, and the clock path keeps at least
1.3 ns before the strobe and 3.5 ns before phi1e. At sf_cold_high the clock's level shifter
switches at vddd 0.95 V in 0.64 ns rising and 1.07 ns falling (design review R25).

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
