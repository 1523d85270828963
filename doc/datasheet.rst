miyo-pixtherm datasheet
=======================

miyo-pixtherm is an in-pixel temperature sensor IP for image sensors in IHP SG13G2. Between
frames, one column of ordinary 4T pixels reads its own local temperature. Eight pixels of the
column, with their transfer gates off and their reset gates on, act as one source follower in
weak inversion. The column is biased in turn at I and at 4I, and a first-order incremental
delta-sigma converter digitizes the column against a replica of eight pixels biased at I. The
difference of the two phase counts is proportional to kT/q ln 4, so the threshold and the
absolute level of the column cancel. The 4:1 ratio comes from dynamic element matching (DEM)
over five unit sinks and is never trimmed. A two-point trim at 0 and 65 C on the codes gives the
temperature.

The pixels and the analog run from 3.3 V sg13_hv devices, the controller from sg13g2_stdcell at
1.2 V. The converter uses a switched-capacitor integrator (Cin 50 fF, Cfb 25 fF, Cint 100 fF on
cap_cmim) around a folded-cascode OTA, a StrongARM comparator with an SR latch and a reference
multiplexer with the level shifters to and from the controller. The OTA's input pair is 2,500 um2
a device behind input cascodes, for low flicker noise, and a 1 pF and 20 kohm lead network on its
inverting input keeps the phase margin in the reset state, where the pair's own gate capacitance
is most of the load.

Every figure below names its source (schematic, extracted array or model) and the run that made
it. Run C is ``bash .ci/run`` on a fresh clone of commit db01d46 with an empty HOME, on
2026-12-22, which runs ``make test``: the bias array's layout with Magic's full DRC and the
model's builds, then side by side the measurement tests, the controller's flow and ``signoff run``
on the IP and on the drawn bias array. Both sign-offs gave SIGNOFF PASS. The bias array is
simulated as extracted from its layout in every bench that holds it; the other analog blocks are
schematics with the kit's junction areas and estimated wire loads. Only ``SIGNOFF PASS`` from
``signoff run`` signs the IP off.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - quantity
     - range
     - note
   * - vdda
     - 3.0 to 3.6 V
     - pixels and analog, sg13_hv devices
   * - vddd
     - 1.08 to 1.32 V
     - controller, sg13g2_stdcell
   * - temperature
     - -20 to 85 C
     -
   * - clk
     - 2.048 MHz
     - high is phi2 (integrate), low is phi1 (sample)
   * - vref
     - 300 mV
     - from the board, through its source impedance

The sign-off corners are typ (tt, 3.3 V, 1.2 V, 27 C), slow_hot (ss, 3.0 V, 1.08 V, 85 C, wcs
passives), slow_cold (ss, 3.0 V, 1.08 V, -20 C, wcs) and fast_cold (ff, 3.6 V, 1.32 V, -20 C, bcs).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 52

   * - pin
     - direction
     - domain
     - function
   * - vdda, vssa
     - supply
     - 3.3 V
     - pixels and analog
   * - vddd, vssd
     - supply
     - 1.2 V
     - controller
   * - vref
     - input
     - analog
     - 300 mV reference
   * - col
     - inout
     - analog
     - the imager's column line that carries the eight sensing pixels
   * - tg, rst, rs
     - input
     - 3.3 V
     - row lines of the sensing pixels, held at 0, vdda and vdda while sensing
   * - clk
     - input
     - 1.2 V
     - 2.048 MHz clock
   * - rst_n
     - input
     - 1.2 V
     - asynchronous reset, active low
   * - start
     - input
     - 1.2 V
     - a high level at a falling clock edge in idle starts a conversion
   * - slot_cycles[11:0]
     - input
     - 1.2 V
     - counted cycles a slot, 3200 for the rated resolution
   * - gap_cycles[7:0]
     - input
     - 1.2 V
     - settling cycles a gap, 64 for the rated resolution
   * - code[15:0]
     - output
     - 1.2 V
     - ones1 - ones2, two's complement
   * - ones1[14:0], ones2[14:0]
     - output
     - 1.2 V
     - ones-count of each phase, up to 5 x 4095
   * - done
     - output
     - 1.2 V
     - high for one cycle when code, ones1 and ones2 are valid

Conversion
----------

A conversion has two phases of five slots, each slot preceded by a gap. In phase 1 one unit sink
feeds the column and the DEM pointer moves it to the next unit each slot. In phase 2 four units
feed the column and the one left out rotates. The sixth unit always feeds the replica. In a gap
the new DEM state settles on the column and the integrator holds its charge. The first gap of
each phase resets the integrator and lasts at least one cycle, so each phase is one incremental
conversion of N = 5 x slot_cycles decisions.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - timing
   * - start taken
     - at the first falling clock edge with start high, in idle
   * - gap
     - gap_cycles cycles (at least one at a phase's start), integrator held or reset
   * - slot
     - exactly slot_cycles counted cycles, run high
   * - conversion
     - 10 x (gap_cycles + slot_cycles) cycles, 32,640 cycles or 15.94 ms with 3200 and 64
   * - done
     - one cycle, at the rising edge after phase 2's last slot; code, ones1 and ones2 hold until
       the next conversion

The ones density of a phase is 1/2 + (V(COL) - V(REP))/vref, and the code is

::

    code = ones1 - ones2 = N (kT/q) ln 4 / vref

which is 1,912 at 27 C (300.15 K) with N = 16,000, or 6.37 codes a kelvin, for ideal followers and
no load on the lines. The benches give the transfer function of this design (run C):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - figure
     - source
   * - front-end delta-V at 27 C, DEM states averaged, at DC
     - 36.38 mV (ideal 35.86 mV)
     - frontend bench, extracted array, typ
   * - its slope
     - 123.1 uV/K (ideal 119.5 uV/K)
     - frontend bench, typ
   * - code at the corner's temperature, one 16 ms conversion, noise-free mean over 1,000 seeds
     - 1,796 at typ (27 C), 2,141 at slow_hot (85 C), 1,502 at slow_cold (-20 C), 1,517 at
       fast_cold (-20 C)
     - model bench
   * - sensitivity, least-squares fit over -10 to +10 K about the corner
     - 6.20 codes/K at typ, 6.12 slow_hot, 6.16 slow_cold, 6.20 fast_cold
     - model bench

The switched input capacitor draws its charge from the column and replica lines through their
source resistances, so the conversion sees about 7 % less than the delta-V at DC; the gain error
is nearly constant over temperature and the two-point trim removes it. The controller's registers,
its DEM table and its reset state are in the controller's reference (doc/controller.rst), and its
flow in doc/flow.rst.

Temperature from the code
-------------------------

The code is trimmed at two points, 0 and 65 C, each from the mean of 16 conversions::

    T = T0 + (code - code0) (T1 - T0) / (code1 - code0)

with T0 = 0 C, T1 = 65 C and code0, code1 the averaged codes there. The trim of a single conversion
at each point carries that conversion's noise into every later reading (design review R5).

Characteristics
---------------

Each row of the specification, with the sign-off's limit, the figure of run C and its source.
Rows marked project are the design's own.

.. list-table::
   :header-rows: 1
   :widths: 22 18 38 22

   * - row
     - limit
     - figure
     - source
   * - curvature, front-end delta-V from a straight line over -20 to 85 C, before trim
     - +-0.8 C (stretch +-0.3 C)
     - -0.033 to +0.060 C; slope 123.1 uV/K, delta-V 36.38 mV at 27 C
     - schematic front end, extracted array, typ
   * - trim_error, 3 sigma after the two-point trim, DC front end, model quantizer
     - +-1.5 C (stretch +-1.0 C)
     - -0.31 to +0.41 C, worst slow_hot at 85 C; 30 samples at -20, 30 and 85 C
     - schematic front end, extracted array, typ, slow_hot, fast_cold
   * - ratio_error, DEM-averaged 4:1 ratio at 3 sigma
     - +-0.2 %
     - -0.008 to +0.018 %
     - extracted array, typ, 30 samples
   * - ota_phase_margin, least of phi2, phi1 and reset
     - at least 60 deg
     - 75.1 deg (fast_cold, reset); 77.5 typ, 79.4 slow_hot, 78.5 slow_cold
     - schematic, every corner
   * - OTA DC gain with the phi2 load, output at vcm (project)
     - at least 80 dB
     - 101.6 dB (slow_hot); 105.2 typ, 106.3 slow_cold, 107.2 fast_cold
     - schematic, every corner
   * - OTA DC gain, output held 150 mV above vcm (project)
     - at least 80 dB
     - 102.4 dB (slow_hot); 105.6 typ, 107.0 slow_cold, 107.5 fast_cold
     - schematic, every corner
   * - OTA DC gain, output held 150 mV below vcm (project)
     - at least 80 dB
     - 100.2 dB (slow_hot); 104.5 typ, 105.3 slow_cold, 106.7 fast_cold
     - schematic, every corner
   * - bias_startup
     - at most 100 us
     - 17.3 us (slow_cold, from the dead state)
     - schematic, every corner
   * - count_error_typ, each phase against the DC prediction, 32-cycle slots, through every gap
     - +-4 counts
     - -0.62 and +0.78
     - extracted array and schematic, typ
   * - count_error, every corner
     - +-4 counts
     - -0.62 to +1.59
     - extracted array and schematic, every corner
   * - model_agreement, model less transistors, each phase
     - +-3 counts
     - -1 to 0
     - model and transistors, every corner
   * - resolution, one 16 ms conversion
     - at most 0.15 C rms (goal 0.10)
     - 0.0989 to 0.1135 C; 1,000 seeds a corner
     - model, noise estimated from .noise, every corner
   * - resolution within the design's target (project)
     - at most 0.12 C rms
     - 0.1135 C (slow_hot)
     - model, every corner
   * - power at typical
     - at most 160 uW (goal 40)
     - 70.9 uW: analog 55.9, controller 15.0
     - extracted array and schematic; routed controller
   * - logic_bench, failed checks of the controller's testbench
     - 0
     - 0
     - controller RTL around the model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - controller RTL, Icarus
   * - setup_slack, routed controller, slow and fast, 5 % derate
     - at least 0 ns
     - 2.785 ns
     - routed controller
   * - hold_slack, routed controller, slow and fast, 5 % derate
     - at least 0 ns
     - 0.120 ns
     - routed controller
   * - route_violations, routing and antenna
     - 0
     - 0
     - routed controller
   * - strobe after phi2 falls (project)
     - at least 1 ns
     - 1.31 ns (fast_cold)
     - schematic, every corner
   * - bit settled before phi1e rises (project)
     - at least 1 ns
     - 3.51 ns (fast_cold)
     - schematic, every corner
   * - virtual ground left when phi2e opens, each sign (project)
     - +-0.5 %
     - 0.051 % (slow_hot)
     - schematic, every corner
   * - clock level shifter's delay at vddd 0.95 V (project)
     - at most 3 ns
     - 1.59 ns (slow_hot); 1.10 typ, 1.31 slow_cold, 0.79 fast_cold
     - schematic, every corner

The power at typical is the analog supply's average over a conversion, from transients in the
I, 4I and gap states weighted by 3200 and 64 cycles (55.9 uW), plus the routed controller's
(15.0 uW: 15.05 uW in slots, 14.59 uW in gaps). The controller's
switching comes from a gate-level run of its routed netlist on the model's bitstream at typical,
with the parasitics of the flow, and OpenSTA's report_power at the typical library. The OTA
draws 12.2 uA at typ (9.2 uA at slow_cold to 12.9 uA at slow_hot), the larger part of the
analog share.

Settling in phi2
----------------

The real-number model carries the residual of the virtual ground's step at the end of phi2,
each sign, from a transient of the integrator alone at the corner, driven by the phase
generator's edges at that corner and loaded by the front end's lines at their levels and source
resistances. The timing bench reads the same residual on the whole top (run C).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - model, rising step (%)
     - model, falling step (%)
     - timing bench, rising (%)
     - timing bench, falling (%)
   * - typ
     - 0.046
     - 0.046
     - 0.016
     - 0.023
   * - slow_hot
     - 0.107
     - 0.105
     - 0.051
     - 0.051
   * - slow_cold
     - 0.086
     - 0.082
     - 0.038
     - 0.040
   * - fast_cold
     - 0.017
     - 0.017
     - -0.014
     - -0.020

The model's integrator alone leaves about twice the whole top's residual; either is under a
tenth of a count over a phase, and the model's code moves by one count between its OTA as
simulated and an ideal one at slow_cold only (ota_shift_c -0.16 C there, 0 elsewhere).

Error budget
------------

The trimmed error is budgeted at -20 and 85 C after the two-point trim, which multiplies an
independent error by 1.68 there and a best-line curvature by 1.23. Random shares add by
root-sum-square.

.. list-table::
   :header-rows: 1
   :widths: 22 16 44 18

   * - share
     - allowance
     - measured
     - source
   * - curvature
     - 0.37 C
     - -0.033 to +0.060 C from the best line before trim, 0.07 C after the trim's 1.23
     - schematic front end, typ
   * - OTA gain and settling
     - 0.2 C
     - the model's code moves by 0 to 1 code (0 to 0.16 C) between the OTA as simulated (DC gain
       100 dB or more over +-150 mV, residual at the end of phi2 0.11 % or less in the
       integrator's own transient) and an ideal one, a shift that is nearly the same at both trim
       points
     - model, every corner
   * - pixel and replica mismatch
     - 0.7 C
     - within the trimmed error of the row below, which holds every share at DC
     - schematic front end, 30 samples
   * - DEM residual of the ratio
     - 0.1 C
     - ratio error 0.018 % at 3 sigma, a gain error of about 0.013 % of delta-V, which the
       two-point trim removes
     - extracted array, 30 samples
   * - quantization
     - 0.32 C at 3 sigma
     - 0.32 to 0.40 codes rms a conversion (0.052 to 0.065 C), 0.26 to 0.33 C at 3 sigma after
       the trim's 1.68
     - model, every corner
   * - total at DC
     - 1.35 C
     - trimmed error -0.31 to +0.41 C (mean +- 3 sigma)
     - trim bench

The trim itself, from 16 averaged conversions at each trim point, adds the noise of those
conversions to every reading; run G (``make trim_noise``) gives it under 'Trim from noisy
conversions'.

Resolution
----------

The resolution row takes one 16 ms conversion (3200-cycle slots, 64-cycle gaps) of the
real-number model at each corner, on parameters from that corner's block simulations in the same
run, over 1,000 seeds. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is sized from .noise of the front end (COL less REP) and of the
OTA, with the sampled kT/C of Cin and Cfb, and every noise figure is an estimate. The model prints
each source's own input-referred noise summed over the counted cycles with every code, and its
rms over the seeds is that source's share. The quantization's share is the code's rms about a
plane over inputs spread across one count of each phase, without noise.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - share (C rms)
     - allowance
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - quantization
     - 0.064
     - 0.0522
     - 0.0647
     - 0.0534
     - 0.0604
   * - kT/C of Cin and Cfb
     - 0.056
     - 0.0487
     - 0.0539
     - 0.0450
     - 0.0448
   * - OTA, thermal and flicker
     - 0.030
     - 0.0234
     - 0.0289
     - 0.0218
     - 0.0190
   * - front end, COL less REP (followers, unit sinks, white)
     - 0.0657
     - 0.0614
     - 0.0694
     - 0.0577
     - 0.0547
   * - resolution_c, the codes' rms
     - 0.12 (limit 0.15)
     - 0.1059
     - 0.1135
     - 0.0989
     - 0.1017

The allowances split the design's 0.12 C target (scripts/budget.py); the front end's is the
root-sum-square of column followers (0.054 C), replica followers (0.020 C), unit sinks (0.030 C)
and white noise (0.010 C). The OTA's input pair of 2,500 um2 a device keeps its share at 0.019 to
0.029 C. At slow_hot the front end is 0.004 C and the quantization 0.001 C over their
allowances, and the total is 5.4 % under the target: the resolution meets the specification's
limit with 24 % to spare at every corner, and misses the 0.10 C goal at typ, slow_hot and
fast_cold. Each corner's sensitivity (6.12 to 6.20 codes/K) is a least-squares fit over the
model's noise-free codes at -10, -5, 0, +5 and +10 K about the corner.

Trim from noisy conversions
---------------------------

Run G is ``make trim_noise`` on commit 7e8e3bc, on 2026-12-22, finished at 13:48 UTC: the
real-number model on each corner's block simulations, trimmed at 0 and 65 C from single
conversions and from the mean of 16, over 200 seeds, with the trimmed error taken on the
noise-free code at -20, 30 and 85 C. The spread is the share that the trim points' noise adds to
every later reading (design review R5). The noise is sized at the corner's own temperature for
all five temperatures, so the figures are estimates. The mean is the model's own error after
the trim, with noise off at the test points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - single, -20 C
     - single, 30 C
     - single, 85 C
     - 16 averaged, -20 C
     - 16 averaged, 30 C
     - 16 averaged, 85 C
   * - typ
     - 0.46
     - 0.22
     - 0.45
     - 0.10
     - 0.05
     - 0.11
   * - slow_hot
     - 0.47
     - 0.22
     - 0.49
     - 0.11
     - 0.06
     - 0.11
   * - fast_cold
     - 0.39
     - 0.20
     - 0.46
     - 0.09
     - 0.05
     - 0.10

The figures are 3 sigma over the seeds, in C. The mean error after the trim lies within -0.14 to
+0.07 C at every corner and temperature. Trimmed from single conversions, each reading at the
ends of the range would carry up to 0.49 C at 3 sigma more; with 16 averaged conversions at each
point this share is 0.09 to 0.11 C, which adds by root-sum-square to the trimmed error at DC of
the characteristics above.

.. figure:: code_spread.png

   The code of one conversion over 1,000 seeds at each corner, less its rounded mean (model,
   noise estimated from .noise; run C).

Curves
------

.. figure:: delta_v.png

   Front-end delta-V over temperature with the DEM states averaged, and its distance from the
   best straight line (schematic front end, extracted array, typ; run C).

.. figure:: trim_error.png

   Error after the two-point trim at 0 and 65 C, front end at DC with the DEM states averaged
   and the model's quantizer, 30 mismatch samples at each temperature and corner, with the mean
   and 3 sigma (schematic front end, extracted array; run C).

.. figure:: bias_array_layout.png

   The bias array as drawn: six unit sinks in a common-centroid arrangement with dummies, and the
   two 2 pF reservoirs outside (doc/layout.rst).
