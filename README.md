# miyo-pixtherm

miyo-pixtherm is an in-pixel temperature sensor IP for image sensors in IHP SG13G2. Between frames,
one column of ordinary 4T pixels reads its own local temperature. Eight pixels of the column, with
their transfer gates off and their reset gates on, act as one source follower in weak inversion.
The column is biased in turn at I and at 4I, and a first-order incremental delta-sigma converter
digitizes the column against a replica of eight pixels biased at I. The difference of the two phase
counts is proportional to kT/q ln 4 (1911 codes at 27 C, 6.37 codes/K with the full 3200-cycle
slots), so the threshold and absolute level of the column cancel. The 4:1 ratio comes from dynamic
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

Every figure below comes from run R, `bash .ci/run` in a fresh clone of commit 9cd4a24 with an
empty HOME, on 2026-12-22, unless the row names another run. It runs `make test`: the bias
array's layout and the model's builds, then side by side the measurement tests, the
controller's OpenROAD flow and `signoff run` on signoff/pixtherm.toml and on
signoff/bias_array.toml. Its verdicts were SIGNOFF PASS for the IP, with every locked row met and
every planted fault caught, and SIGNOFF PASS for the drawn bias array. The bias array is
simulated as extracted from its layout in every bench that holds it; every other analog block is
a schematic with the kit's junction areas and estimated wire loads. The model rows run the
real-number model on parameters from block simulations of the same corner in the same run.
Only `SIGNOFF PASS` from `signoff run` signs the IP off. doc/datasheet.rst sets these figures
out for the IP's users, with the error budget beside them.

| row | limit | figure | source | run |
|---|---|---|---|---|
| curvature | within +-0.8 C (stretch +-0.3 C) | -0.033 to +0.065 C | extracted array, schematic front end, typ | R |
| trim_error | within +-1.5 C at 3 sigma (stretch +-1.0 C) | -0.38 to +0.48 C, worst fast_cold at 85 C; 30 samples at -20, 30 and 85 C, codes from the model's quantizer | extracted array, typ, slow_hot, fast_cold | R |
| ratio_error | within +-0.2 % at 3 sigma | -0.010 to +0.021 % in the front end; -0.010 to +0.021 % for the drawn array alone | extracted array, typ, 30 samples | R |
| ota_phase_margin | at least 60 deg | 64.8 deg worst (fast_cold, reset); 69.2 typ, 73.6 slow_hot, 70.3 slow_cold | schematic, every corner | R |
| bias_startup | at most 100 us | 17.1 us worst (slow_cold, from the dead state) | schematic, every corner | R |
| count_error_typ | within +-4 counts | +0.04 (phase 1: 80 ones, 79.96 predicted) and +1.44 (phase 2: 62 ones, 60.56 predicted), code 18 | extracted array, typ | R |
| count_error | within +-4 counts | +1.95 worst (slow_hot, phase 2); slow_hot +0.76 and +1.95, slow_cold +0.52 and +1.83, fast_cold -0.18 and +0.15 | extracted array, every corner | R |
| model_agreement | within +-3 counts | -1 to +1; 0 in every phase at typ and slow_hot, phase 2 -1 at slow_cold and +1 at fast_cold | model against the extracted array's chain, every corner | R |
| resolution | at most 0.15 C rms (goal 0.10) | 0.143 worst (slow_hot); 0.128 typ, 0.122 slow_cold, 0.120 fast_cold; 200 seeds | model, noise estimated from .noise | R |
| power | at most 160 uW (goal 40) | 53.5 uW: analog 38.5, controller 15.0 | extracted array and schematic, routed controller, typ | R |
| logic_bench | no failures | 0 failures in six conversions of five cases | controller RTL around the model | R |
| logic_reset | no unknown outputs | 0 | controller RTL, Icarus | R |
| setup_slack | at least 0 ns | 2.785 ns (slow corner); 3.369 ns fast | routed controller, 5 % derate | R |
| hold_slack | at least 0 ns | 0.120 ns (fast corner); 0.356 ns slow | routed controller, 5 % derate | R |
| route_violations | none | 0 routing, 0 antenna | routed controller | R |
| strobe_after_phi2 (project) | at least 1 ns | 1.31 ns worst (fast_cold); 1.93 typ, 2.94 slow_hot, 2.20 slow_cold | schematic, every corner | R |
| bit_before_phi1e (project) | at least 1 ns | 3.55 ns worst (fast_cold); 5.44 typ, 8.43 slow_hot, 5.73 slow_cold | schematic, every corner | R |
| phi2_settling (project) | within +-0.5 % | 0.104 % worst (slow_hot, falling step) | schematic, every corner | R |
| modulator offset (plan, 1 mV) | within +-1 mV | +0.71 mV typ, +0.63 slow_hot, +0.65 slow_cold, -0.04 fast_cold | extracted array, every corner | O |

Both goals beyond the limits are missed and printed as stretch rows: the resolution reaches
0.120 to 0.143 C against 0.10 C, and the total power 53.5 uW against 40 uW. The four planted
faults were each caught by their row: the OTA's zero capacitor a tenth of its width (phase
margin 42.6 deg), the start-up's pull-up gate tied to vdda (no start within 500 us), the OTA
input pair a tenth of its area (resolution 0.213 to 0.286 C) and the controller's DEM state taken
from the slot register a cycle late (457 failed checks).

The model and the transistors count alike with 32-cycle slots and 16-cycle gaps. The transistors'
chain co-simulates the controller on the extracted array and the schematic analog; the model runs
without noise, since the transistors are silent in a transient.

| corner | transistors: ones1, ones2, code | model: ones1, ones2, code | model_error |
|---|---|---|---|
| typ | 80, 62, 18 | 80, 62, 18 | 0, 0 |
| slow_hot | 77, 55, 22 | 77, 55, 22 | 0, 0 |
| slow_cold | 80, 65, 15 | 80, 64, 16 | 0, -1 |
| fast_cold | 83, 67, 16 | 83, 68, 15 | 0, +1 |

At typ, slow_hot and slow_cold phase 2 counts 1.4 to 2.0 more than the DC prediction: the
switched input capacitor loads COL and REP (the plan's 9.8 Mohm), the model carries that load,
and the trim removes it.

The chain's conversion runs only the slots. Each later slot starts from its DEM state's
operating point for the front end and from the last slot's end for the integrator and the
clocked circuit. Run O is `make chain_checks` in a clone of commit d2b1e29, on 2026-12-21: it
runs what that start takes as given, outside CI. Where the next slot's run starts, COL less REP
lies within 0.03 mV of that state's DC level at every corner, and the voltage across Cint moves
by -0.29 to -1.03 mV at the OTA's output over a gap, about 0.03 counts over a phase. Its offset
slot, with the integrator's input plate on REP in both phases, reads the figure in the table.
All transients integrate with gear (failure note 'Trapezoidal ringing in the chain').

Run T is the same command on a clean clone of commit 2fb23ed, on 2026-12-22. It gave the same verdicts and every figure of run R unchanged, and took
27.9 minutes of wall time on 8 cores, within the 30 minutes that CI aims at. The sign-off's
benches took 25.2 minutes with every core busy and the planted faults, which run after them,
2.2 minutes. The chain's conversion alone took 1,702 CPU seconds at typ, 2,045 at slow_hot,
2,049 at slow_cold and 1,837 at fast_cold, about 60 % of the benches' CPU time and over the
plan's 15 CPU minutes (the open item chain_cpu). The machine's speed moves these figures, and
CI's time with them: the same work took 31.2 minutes in run R, whose conversion took 1,793 to
2,295 CPU seconds with the same time points. Run P (commit 36c0cb1), with the flow ahead of the
sign-off, took 34.5 minutes, and run Q (commit 1a94530), with the flow beside it but the whole
top's timing transient still among the model's parameters, 37.6 (failure note 'CI over its
time with the model and the flow'). Run U, on commit e67564e, the last with changes beyond the
documents (the benches' shared deck reader and noise switch, and one parser of the model's
output lines), gave the same verdicts and figures again and took 28.9 minutes; its conversion
took 1,652 to 2,082 CPU seconds a corner.

The runs of the blocks at the crossings of process, supply, temperature and passives are in
doc/crossings.rst, with their run. The trims from noisy conversions of design review R5 are in
the datasheet, from run S (`make trim_noise`).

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
| `make test` | the bias array's layout and the model's builds, then side by side the measurement tests (pytest), the controller's flow and the whole sign-off of the IP and of the drawn array, then the open items; `.ci/run` calls it |

While designing, `make sim BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make budget` prints the error budget from the last sign-off run's logs. `make layout` draws the
bias array's GDS under build/layout (make chain, sim, signoff and test do this first, because the
benches simulate the extracted array), and `make layout_png` redraws its picture in doc/.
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
