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

Every figure below comes from run N, `bash .ci/run` (the measurement tests, the bias array's
layout, then `signoff run` on signoff/pixtherm.toml and, beside it, on signoff/bias_array.toml)
in a fresh clone of commit d2b1e29 with an empty HOME, on 2026-12-21, unless the row names
run O. Its verdicts were SIGNOFF OPEN for the IP, with every locked row that a bench measures
met and the rest in signoff/pending, and SIGNOFF PASS for the drawn bias array. The bias array
is simulated as extracted from its layout in every bench that holds it; every other block is a
schematic with the kit's junction areas and estimated wire loads. The real-number model
(model/) was not part of these runs. Only `SIGNOFF PASS` from `signoff run` signs the IP off.

| row | limit | figure | source | run |
|---|---|---|---|---|
| curvature | within +-0.8 C (stretch +-0.3 C) | -0.033 to +0.065 C | extracted array, schematic front end, typ | N |
| trim_error | within +-1.5 C at 3 sigma (stretch +-1.0 C) | -0.38 to +0.48 C, worst fast_cold at 85 C; 30 samples at -20, 30 and 85 C | extracted array, typ, slow_hot, fast_cold | N |
| ratio_error | within +-0.2 % at 3 sigma | -0.010 to +0.021 % in the front end; -0.010 to +0.021 % for the drawn array alone | extracted array, typ, 30 samples | N |
| ota_phase_margin | at least 60 deg | 64.8 deg worst (fast_cold, reset); 69.2 typ, 73.6 slow_hot, 70.3 slow_cold; DC gain 84.3 dB or more | schematic, every corner | N |
| bias_startup | at most 100 us | 17.1 us worst (slow_cold, from the dead state); dead state 11.3 typ, 11.5 slow_hot, 10.8 fast_cold; 1 us ramp 7.1 us worst | schematic, every corner | N |
| count_error_typ | within +-4 counts | +0.04 (phase 1: 80 ones, 79.96 predicted) and +1.44 (phase 2: 62 ones, 60.56 predicted), code 18 | extracted array, typ | N |
| count_error | within +-4 counts | +1.95 worst (slow_hot, phase 2); slow_hot +0.76 and +1.95 (code 22), slow_cold +0.52 and +1.83 (code 15), fast_cold -0.18 and +0.15 (code 16) | extracted array, every corner | N |
| model_agreement, resolution | +-3 counts, 0.15 C rms | the real-number model is built (model/), but no bench of the sign-off runs it yet | model | |
| power | at most 160 uW | analog 38.5 uW; the controller's share waits for the routed netlist | extracted array, typ | N |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | the controller's bench, reset test and flow are not built yet | | |
| strobe_after_phi2 (project) | at least 1 ns | 1.31 ns worst (fast_cold); 1.93 typ, 2.94 slow_hot, 2.20 slow_cold | schematic, every corner | N |
| bit_before_phi1e (project) | at least 1 ns | 3.55 ns worst (fast_cold); 5.44 typ, 8.43 slow_hot, 5.73 slow_cold | schematic, every corner | N |
| phi2_settling (project) | within +-0.5 % | 0.104 % worst (slow_hot, falling step); 0.015 typ, 0.089 slow_cold, 0.004 fast_cold | schematic, every corner | N |
| modulator offset (plan, 1 mV) | within +-1 mV | +0.71 mV typ, +0.63 slow_hot, +0.65 slow_cold, -0.04 fast_cold | extracted array, every corner | O |

At typ, slow_hot and slow_cold phase 2 counts 1.4 to 2.0 more than the DC prediction, and
every phase lies within 0.7 of the prediction from the levels seen during the run: the switched
input capacitor loads COL and REP (the plan's 9.8 Mohm), and the trim removes that share.

The chain's conversion runs only the slots. Each later slot starts from its DEM state's
operating point for the front end and from the last slot's end for the integrator and the
clocked circuit. Run O is `make chain_checks` in the same clone of commit d2b1e29, on 2026-12-21:
it runs what that start takes as given, outside CI. Where the next slot's run starts, COL less
REP lies within 0.03 mV of that state's DC level at every corner, both after phase 1's last
slot (the step from I to 4I) and within phase 2, and the voltage across Cint moves by -0.29 to
-1.03 mV at the OTA's output over a gap, about 0.03 counts over a phase. Its offset slot, with
the integrator's input plate on REP in both phases, reads the figure in the table from its ones
and the charge left on Cint; the integrator reset's share is 0.05 to 0.16 mV. All transients
integrate with gear: the trapezoidal rule, which the earlier runs took, left ringing on the
comparator's nodes, and with it the comparator decided wrongly on inputs of 80 mV and more
(failure note 'Trapezoidal ringing in the chain').

Run N took 26.3 minutes of wall time on 8 cores, within the 30 minutes that CI aims at. The
trim bench's 270 runs and the ratio bench's samples come first, in about 4 minutes, and the
chain's eight transients of the four corners take the next 21; the drawn array's sign-off runs
beside the IP's at the lowest priority. The conversion took 1,761 CPU seconds at typ, 2,103 at
slow_hot, 2,226 at slow_cold and 1,931 at fast_cold, against the plan's 15 CPU minutes (the open
item chain_cpu). The machine's speed moves these figures: the same conversion with each slot's
run a period longer took 23.7 minutes in run K (commit 5813736) and 30.3 in run M (commit
938ff5f), with the same time points but 28 % more CPU for each in run M. Run N's time points
cost about 15 % more than run K's.

The runs of the blocks at the crossings of process, supply, temperature and passives are in
doc/crossings.rst, with their run.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff run signoff/pixtherm.toml`); it is installed on the design machines and is not part of
this repository. It also needs ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13,
Verilator 5 for the real-number model and the controller's testbench, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, patch and Python 3 with NumPy. The bias array's layout needs Magic 8.3 with
the kit's Magic files, and its picture KLayout's Python module (the Python in `$PYTHON_EXE`). The
controller needs the OpenROAD flow scripts in `$FLOW_HOME` with their OpenROAD and Yosys.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make chain` | the main job: one conversion of the whole chain on transistors at the typical corner, controller co-simulated, printing both phase counts and the code |
| `make test` | the measurement tests (pytest), the bias array's layout and the controller's flow, then the whole sign-off of the IP and of the drawn array, then the open items; `.ci/run` calls it |

While designing, `make sim BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make budget` prints the error budget from the last sign-off run's logs. `make layout` draws the
bias array's GDS under build/layout (make chain, sim, signoff and test do this first, because the
benches simulate the extracted array), and `make layout_png` redraws its picture in doc/.
`make crossings` runs each
block's shortest bench at the crossings of process, supply, temperature and passives, outside
CI; doc/crossings.rst has its corners and results. `make chain_checks` runs, also outside CI,
the gap settling and the modulator offset that the chain's conversion takes as given, at every
locked corner.
`make flow` takes the controller through the kit's stock OpenROAD flow into build/flow (CI does
this before the sign-off), and `make flow_power`, outside CI, gives the routed controller's power
at typical over a conversion; doc/flow.rst has the flow's settings and figures.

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
