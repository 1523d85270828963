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
multiplexer with the level shifters to and from the controller.

Every figure below names its source (schematic, extracted array or model) and the run that made
it. Run P is ``bash .ci/run`` on a fresh clone with an empty HOME, which runs ``make test``: the
measurement tests, the bias array's layout and the controller's flow, then ``signoff run`` on
the IP and on the drawn bias array. The bias array is simulated as extracted from its layout in
every bench that holds it; the other analog blocks are schematics with the kit's junction areas
and estimated wire loads. Only ``SIGNOFF PASS`` from ``signoff run`` signs the IP off.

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

which is 1911 at 27 C with N = 16,000, or about 6.3 codes a kelvin. The controller's registers,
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

@@CHARACTERISTICS@@

Error budget
------------

The trimmed error is budgeted at -20 and 85 C after the two-point trim, which multiplies an
independent error by 1.68 there and a best-line curvature by 1.23. Random shares add by
root-sum-square.

@@BUDGET@@

Resolution
----------

The resolution row takes one 16 ms conversion (3200-cycle slots, 64-cycle gaps) of the
real-number model at each corner, on parameters from that corner's block simulations in the same
run, over 200 seeds. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is sized from .noise of the front end (COL less REP) and of the
OTA, with the sampled kT/C of Cin and Cfb, and every noise figure is an estimate. The model prints
each source's own input-referred noise summed over the counted cycles with every code, and its
rms over the seeds is that source's share. The quantization's share is the code's rms about a
plane over inputs spread across one count of each phase, without noise.

@@RESOLUTION@@

.. figure:: code_spread.png

   The code of one conversion over 200 seeds at each corner, less its rounded mean (model, noise
   estimated from .noise; run P).

Curves
------

.. figure:: delta_v.png

   Front-end delta-V over temperature with the DEM states averaged, and its distance from the
   best straight line (schematic front end, extracted array, typ; run P).

.. figure:: trim_error.png

   Error after the two-point trim at 0 and 65 C, front end at DC with the DEM states averaged
   and the model's quantizer, 30 mismatch samples at each temperature and corner, with the mean
   and 3 sigma (schematic front end, extracted array; run P).

.. figure:: bias_array_layout.png

   The bias array as drawn: six unit sinks in a common-centroid arrangement with dummies, and the
   two 2 pF reservoirs outside (doc/layout.rst).
