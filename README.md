# miyo-pixtherm

miyo-pixtherm is an in-pixel temperature sensor IP for image sensors in IHP SG13G2. Between frames,
one column of ordinary 4T pixels reads its own local temperature. Eight pixels of the column, with
their transfer gates off and their reset gates on, act as one source follower in weak inversion.
The column is biased in turn at I and at 4I, and a first-order incremental delta-sigma converter
digitizes the column against a replica of eight pixels biased at I. The difference of the two phase
counts is proportional to kT/q ln 4, so the threshold and absolute level of the column cancel.
With the full 3200-cycle slots the ideal is 1,912 codes at 27 C and 6.37 codes/K; the benches
give a front-end delta-V of 36.38 mV at 27 C (123.1 uV/K) at DC, and with the switched input
capacitor's load on the column and replica lines the model's code is 1,796 at 27 C and its
slope 6.12 to 6.20 codes/K at the four corners (run C below). The 4:1 ratio comes from dynamic
element matching over five unit sinks and is never trimmed. A two-point trim at 0 and 65 C on the
codes gives the temperature.

The pixels and the analog run from 3.3 V sg13_hv devices (3.0 to 3.6 V), the controller from
sg13g2_stdcell at 1.2 V (1.08 to 1.32 V), at 2.048 MHz with a 300 mV reference from the board.

```
 vdda                                                              vddd
   |                                                                 |
 pixel_bank x8 ---- COL ---+                                   +------------+
 (sensing column)          |   phi1/phi2                       | controller |-- code, ones1,
                           +---[Cin]---+---[Cint]---+          | (rtl/)     |   ones2, done
 pixel_bank x8 ---- REP ---+           |            |          +------------+
 (replica)                        vg --+-- ota -----+-- comparator --> bit |   ^ run, int_reset,
                                       |        (StrongARM + SR latch)     |   | unit_on[4:0]
 bias_array: six unit sinks,      [Cfb]-- reference_mux <-- vref           |   |
 five steered by DEM, one on REP       (level_up x8, level_down) <---------+---+
 bias: PTAT self-bias, start-up,
 vbn, vbc, vcm, vrst              phase_generator: phi1, phi2, early copies, strobe
```

## Results

Every figure below comes from run C, `bash .ci/run` in a fresh clone of commit db01d46 with an
empty HOME, on 2026-12-22, unless the row names another run. It runs `make test`: the bias
array's layout with Magic's full DRC and the model's builds, then side by side the measurement
tests, the controller's OpenROAD flow and `signoff run` on signoff/pixtherm.toml and on
signoff/bias_array.toml. Its verdicts were SIGNOFF PASS for the IP, with every locked row met and
every planted fault caught, and SIGNOFF PASS for the drawn bias array. The bias array is
simulated as extracted from its layout in every bench that holds it; every other analog block is
a schematic with the kit's junction areas and estimated wire loads. The model rows run the
real-number model on parameters from block simulations of the same corner in the same run.
Only `SIGNOFF PASS` from `signoff run` signs the IP off. doc/datasheet.rst sets these figures
out for the IP's users, with the error budget beside them.

| row | limit | figure | source |
|---|---|---|---|
| curvature | within +-0.8 C (stretch +-0.3 C) | -0.033 to +0.060 C | extracted array, schematic front end, typ |
| trim_error | within +-1.5 C at 3 sigma (stretch +-1.0 C) | -0.31 to +0.41 C, worst slow_hot at 85 C; 30 samples at -20, 30 and 85 C, codes from the model's quantizer | extracted array, typ, slow_hot, fast_cold |
| ratio_error | within +-0.2 % at 3 sigma | -0.008 to +0.018 % | extracted array, typ, 30 samples |
| ota_phase_margin | at least 60 deg | 75.1 deg worst (fast_cold, reset); 77.5 typ, 79.4 slow_hot, 78.5 slow_cold | schematic, every corner |
| bias_startup | at most 100 us | 17.3 us worst (slow_cold, from the dead state) | schematic, every corner |
| count_error_typ | within +-4 counts | -0.62 (phase 1: 86 ones, 86.62 predicted) and +0.78 (phase 2: 68 ones, 67.22 predicted), code 18 | extracted array, typ, through every gap |
| count_error | within +-4 counts | +1.59 worst (slow_hot, phase 2); slow_hot +0.40 and +1.59, slow_cold +0.11 and +1.42, fast_cold -0.33 and +0.00 | extracted array, every corner |
| model_agreement | within +-3 counts | -1 to 0; 0 in both phases at typ and fast_cold, -1 in phase 1 at slow_hot and in both at slow_cold | model against the extracted array's chain, every corner |
| resolution | at most 0.15 C rms (goal 0.10) | 0.1135 worst (slow_hot); 0.1059 typ, 0.0989 slow_cold, 0.1017 fast_cold; 1,000 seeds | model, noise estimated from .noise |
| power | at most 160 uW (goal 40) | 70.9 uW: analog 55.9, controller 15.0 | extracted array and schematic, routed controller, typ |
| logic_bench | no failures | 0 failures in six conversions of five cases | controller RTL around the model |
| logic_reset | no unknown outputs | 0 | controller RTL, Icarus |
| setup_slack | at least 0 ns | 2.785 ns (slow corner); 3.369 ns fast | routed controller, 5 % derate |
| hold_slack | at least 0 ns | 0.120 ns (fast corner); 0.356 ns slow | routed controller, 5 % derate |
| route_violations | none | 0 routing, 0 antenna | routed controller |
| strobe_after_phi2 (project) | at least 1 ns | 1.31 ns worst (fast_cold); 1.92 typ, 2.96 slow_hot, 2.21 slow_cold | schematic, every corner |
| bit_before_phi1e (project) | at least 1 ns | 3.51 ns worst (fast_cold); 5.41 typ, 8.44 slow_hot, 5.79 slow_cold | schematic, every corner |
| phi2_settling (project) | within +-0.5 % | 0.051 % worst (slow_hot, falling step) | schematic, every corner |
| ota_gain_vcm (project) | at least 80 dB | 101.6 dB worst (slow_hot); 105.2 typ, 106.3 slow_cold, 107.2 fast_cold | schematic, every corner |
| ota_gain_high (project, output at vcm + 150 mV) | at least 80 dB | 102.4 dB worst (slow_hot); 105.6 typ, 107.0 slow_cold, 107.5 fast_cold | schematic, every corner |
| ota_gain_low (project, output at vcm - 150 mV) | at least 80 dB | 100.2 dB worst (slow_hot); 104.5 typ, 105.3 slow_cold, 106.7 fast_cold | schematic, every corner |
| resolution_margin (project) | at most 0.12 C rms | 0.1135 worst (slow_hot), as the resolution row | model, 1,000 seeds |
| level_up_delay (project, vddd 0.95 V) | at most 3 ns | 1.59 ns worst (slow_hot); 1.10 typ, 1.31 slow_cold, 0.79 fast_cold | schematic, every corner |
| modulator offset (plan, 1 mV) | within +-1 mV | +0.48 typ, +1.80 slow_hot, +0.38 slow_cold, +2.57 fast_cold mV, read from the voltage across Cint, which the virtual ground's capacitance makes an inexact measure; open item modulator_offset | extracted array, every corner, run F |

Both goals beyond the limits are missed and printed as stretch rows: the resolution reaches
0.099 to 0.114 C against 0.10 C, and the total power 70.9 uW against 40 uW. The resolution is
5.4 % under the project's 0.12 C row at slow_hot, a thin margin that stays an open item. The four
planted faults were each caught by their row: the OTA's pmos cascodes at 5 um (phase margin 36.3
to 50.9 deg), the start-up's pull-up gate tied to vdda (no start within 500 us), the OTA's input
pair at a hundredth of its area (resolution 0.161 to 0.210 C) and the controller's DEM state
taken from the slot register a cycle late (457 failed checks).

The model and the transistors count alike with 32-cycle slots and 16-cycle gaps. The transistors'
chain co-simulates the controller on the extracted array and the schematic analog; the model runs
without noise, since the transistors are silent in a transient.

| corner | transistors: ones1, ones2, code | model: ones1, ones2, code | model_error | time points, CPU s, stops |
|---|---|---|---|---|
| typ, through every gap | 86, 68, 18 | 86, 68, 18 | 0, 0 | 98,420, 790, 2 |
| slow_hot, slots only | 84, 62, 22 | 83, 62, 21 | -1, 0 | 79,525, 754, 7 |
| slow_cold, slots only | 85, 70, 15 | 84, 69, 15 | -1, -1 | 79,280, 696, 4 |
| fast_cold, slots only | 89, 73, 16 | 89, 73, 16 | 0, 0 | 87,892, 858, 37 |

At typ the conversion runs as one transient through both phases and every gap, in pieces of a slot
and the gap after it, each going on from the node voltages where the last one ended; where ngspice
gives up, the run goes on from the last quarter period before a falling clock edge that it passed,
never from an operating point inside the conversion. Its two stops fell inside slots, neither at
the change of phase. At slow_hot, slow_cold and fast_cold, for CI's time, the two phases run side
by side and each runs its slots only: a later slot starts from its DEM state's operating point for
the front end and from the last slot's end for the integrator and the clocked circuit. Run F is
`make chain_checks` in a clone of commit 7e8e3bc, on 2026-12-22: it runs what that start takes as
given, outside CI. Where the next slot's run starts, COL less REP lies within 0.013 mV of that
state's DC level at every corner. Over a gap the voltage across Cint moves by -11.2 to +6.7 mV at
the OTA's output, against -0.29 to -1.03 mV with the earlier OTA (run O, commit d2b1e29). The
virtual ground now carries the input pair's gates and the 1 pF lead network, about 3.6 pF at typ
from the ratio of the two moves; it follows vcm, and vcm drifts by about 0.2 mV (typ) in a gap
while its divider recovers from the switches' kicks, so charge moves between that capacitance and
Cint. The comparator sees this as a threshold that moves by about a tenth of a count, and the
conversion at typ, which runs through every gap, counts within 0.78 of its prediction. The same
capacitance enters the offset slot's reading, which takes the integrator's charge from the voltage
across Cint: +0.38 to +2.57 mV, over the plan's 1 mV at slow_hot and fast_cold, stands open until
a reading of the charge itself is built. All transients integrate with gear (failure note
'Trapezoidal ringing in the chain').

CI's time. Run C took 20.4 minutes of wall time on 8 cores, within the 30 minutes that CI
aims at. The sign-off's benches took 17.9 minutes and the planted faults, which run after
them, 2.3. The conversion at typ, the longest serial run, started 3.9 minutes
into the sign-off and took 13.9 minutes. The machine's speed moves these figures: run A,
the same command on commit 8cc9c93 on another machine of the same kind, took 45.1 minutes, and
its conversion 1,728 CPU seconds at typ for 99,152 time points and 1,665 to 1,911 at the other
corners, against 696 to 858 here for about the same time points. The open items chain_cpu and
ci_time stand for that. Run B, on commit a82fd5f here, took 19.9 minutes and failed the power
row where ngspice gave up just after the power deck's last window (failure note 'Power bench
stopped at node vref'); the bench now runs each state on its own and again after such a stop. Run
H, the same command on commit 1e9b703, whose one change beyond the documents is that the model's
edges and settling transients also run again after such a stop, gave the same verdicts and every
figure of run C, in 20.7 minutes. Run J, the same command on commit 9e6efd2, whose one further
change builds the power and timing benches' decks through the shared deck reader with the same
text, gave the same verdicts and figures in 22.6 minutes.

The co-simulated controller is named by its path from the run folder, which ngspice's lowercasing
of d_cosim's arguments keeps. A clone of commit 0058dc6 under /tmp/CapitalCheckout/MiyoPixtherm
ran the chain at typ to the end with the same counts as from a lower-case folder, and
tests/test_cosimulation.py runs a one-gate co-simulation from a folder named with capitals in
every CI run.

The runs of the blocks at the crossings of process, supply, temperature and passives are in
doc/crossings.rst, from run E (`make crossings`). The trims from noisy conversions of design
review R5 are in the datasheet, from run G (`make trim_noise`).

## Tools

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff run signoff/pixtherm.toml`); it is installed on the design machines and is not part of
this repository. It also needs ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13,
Verilator 5 for the real-number model and the controller's testbench, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, patch and Python 3 with NumPy. The bias array's layout needs Magic 8.3 with
the kit's Magic files, and its picture KLayout's Python module (the Python in `$PYTHON_EXE`). The
controller needs the OpenROAD flow scripts in `$FLOW_HOME` with their OpenROAD and Yosys, and
`make test` needs flock from util-linux. `make plots` installs matplotlib from PyPI into a
virtual environment under build/.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make chain` | the main job: one conversion of the whole chain on transistors at the typical corner, controller co-simulated, printing both phase counts and the code |
| `make test` | the bias array's layout with Magic's full DRC and the model's builds, then side by side the measurement tests (pytest), the controller's flow and the whole sign-off of the IP and of the drawn array, then the open items; `.ci/run` calls it |

While designing, `make sim BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make budget` prints the error budget from the last sign-off run's logs. `make layout` draws the
bias array's GDS under build/layout (make chain, sim, signoff and test do this first, because the
benches simulate the extracted array), `make layout_drc` runs Magic's full DRC on it, rule by
rule, and fails on any error of a rule that layout/bias_array_drc.tcl does not exempt, LU.b among
them, and `make layout_png` redraws its picture in doc/.
`make crossings` runs each
block's shortest bench at the crossings of process, supply, temperature and passives, outside
CI; doc/crossings.rst has its corners and results. `make chain_checks` runs, also outside CI,
the gap settling and the modulator offset that the chain's conversion takes as given, at every
locked corner.
`make flow` takes the controller through the kit's stock OpenROAD flow into build/flow (CI runs
it beside the sign-off, whose flow and power benches wait for it), and `make flow_power`, outside
CI, gives the routed controller's power at typical on an ideal bitstream; doc/flow.rst has the
flow's settings and figures. `make model` runs one full 16 ms conversion of the real-number model
at typical on that corner's block simulations, `make trim_noise` the trims from single and from
16-averaged model conversions over 200 seeds (outside CI), and `make plots RUN="run X"` redraws
the datasheet's pictures from a sign-off run's folders. model/README.rst describes the model.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file: pixel, pixel_bank, bias_array, bias, ota, integrator, comparator, phase_generator, reference_mux, level_up, level_down and the analog top pixtherm |
| bench/ | ngspice decks and command benches of the specification's rows, the board around the top, the photodiode bench model, the folded pixel bank of the chain's transients, the controller's co-simulation wrapper, and the controller's testbench and reset test |
| layout/ | the bias array's layout, a Magic Tcl script on the kit's device generators |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number model of the analog part, its conversion testbench around the controller and its Python driver |
| flow/ | the controller's OpenROAD flow (configuration, constraints, script), its timing bench and its power from the routed netlist |
| scripts/ | error budget, trim, the model's parameters, a reference quantizer, the benches' measurements, the datasheet's pictures and the layout picture |
| signoff/ | the sign-off configurations of the IP and of the drawn bias array, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the controller and its flow, the bias array's layout with its picture, and one note for each design failure met |
