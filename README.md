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

Every figure below comes from run G, `bash .ci/run` (the measurement tests, the bias array's
layout, then `signoff run` on signoff/pixtherm.toml and, beside it, on signoff/bias_array.toml)
in a fresh clone of commit 3f8cfe5 with an empty HOME, on 2026-12-21. Its verdicts were SIGNOFF
OPEN for the IP, with every locked row that a bench measures met and the rest in signoff/pending,
and SIGNOFF PASS for the drawn bias array. Commit 59e767b changes only a comment of the chain
bench, the documents and signoff/pending against 3f8cfe5; its own clean-clone run is run H below.
The bias array is simulated as extracted from its layout in every bench that holds it; every
other block is a schematic with the kit's junction areas and estimated wire loads. The
real-number model does not exist yet. Only `SIGNOFF PASS` from `signoff run` signs the IP off.

| row | limit | figure | source | run |
|---|---|---|---|---|
| curvature | within +-0.8 C (stretch +-0.3 C) | -0.033 to +0.065 C | extracted array, schematic front end, typ | G |
| trim_error | within +-1.5 C at 3 sigma (stretch +-1.0 C) | -0.38 to +0.48 C, worst fast_cold at 85 C; 30 samples at -20, 30 and 85 C | extracted array, typ, slow_hot, fast_cold | G |
| ratio_error | within +-0.2 % at 3 sigma | -0.010 to +0.021 % in the front end; -0.010 to +0.021 % for the drawn array alone | extracted array, typ, 30 samples | G |
| ota_phase_margin | at least 60 deg | 64.8 deg worst (fast_cold, reset); 69.2 typ, 73.6 slow_hot, 70.3 slow_cold; crossover in phi2 4.6 to 6.4 MHz, DC gain 84.3 dB or more | schematic, every corner | G |
| bias_startup | at most 100 us | 17.1 us worst (slow_cold, from the dead state); dead state 11.3 typ, 11.5 slow_hot, 10.8 fast_cold; 1 us ramp 7.1 us worst | schematic, every corner | G |
| count_error_typ | within +-4 counts | +1.04 (phase 1: 81 ones, 79.96 predicted) and +1.44 (phase 2: 62 ones, 60.56 predicted), code 19 | extracted array, typ | G |
| count_error | within +-4 counts | -2.18 worst (fast_cold, phase 1); slow_hot -0.24 and +0.95, slow_cold -0.48 and +0.83, fast_cold -2.18 and +0.15 | extracted array, every corner | G |
| model_agreement, resolution | +-3 counts, 0.15 C rms | the real-number model is not built yet | model | |
| power | at most 160 uW | analog 38.5 uW; the controller's share waits for the routed netlist | extracted array, typ | G |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | the controller's bench, reset test and flow are not built yet | | |
| strobe_after_phi2 (project) | at least 1 ns | 1.30 ns worst (fast_cold); 1.93 typ, 2.94 slow_hot, 2.20 slow_cold | schematic, every corner | G |
| bit_before_phi1e (project) | at least 1 ns | 3.20 ns worst (fast_cold); 5.31 typ, 8.43 slow_hot, 5.73 slow_cold | schematic, every corner | G |
| phi2_settling (project) | within +-0.5 % | 0.104 % worst (slow_hot, falling step); 0.017 typ, 0.089 slow_cold, -0.034 fast_cold | schematic, every corner | G |

The chain bench also prints the modulator's input-referred offset, from one slot with the
integrator's input plate on REP in both phases: its ones and the charge left on Cint resolve it
to microvolts. It reads +1.08 mV at typ, -1.25 mV at slow_hot and -0.37 mV at slow_cold, of
which the integrator reset's share over a phase is 0.06 to 0.16 mV. Two corners miss the plan's
allowance of 1 mV, and the offset run at fast_cold is not a measurement of the circuit (failure
note 'Run time of the chain'); both stand in signoff/pending. At the end of phase 2's first gap,
COL less REP in the phase 1 run is within 0.1 mV of phase 2's DC level at every corner, so the
two phases may run apart.

Run G took 36.5 minutes of wall time on 8 cores, over the 30 minutes that CI aims at. The
trim bench's 270 runs and the ratio bench's samples come first, in about 8 minutes, and the
chain's twelve transients of the four corners take the rest. The conversion's two phases took
2,042 CPU seconds at typ, 2,314 at slow_hot, 2,709 at slow_cold and 1,856 at fast_cold, and the
offset runs 210 to 379 more, against the plan's 15 CPU minutes for the conversion.

Run H is the same command in a fresh clone of commit 59e767b with an empty HOME, on 2026-12-21.
It passed with the same verdicts and the same counts, codes and offsets at every corner, in 38.6
minutes, while `make crossings` ran beside it on two cores for its first 25 minutes.

The runs of the blocks at the crossings of process, supply, temperature and passives are in
doc/crossings.rst, with their run.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff run signoff/pixtherm.toml`); it is installed on the design machines and is not part of
this repository. It also needs ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13, the IHP
SG13G2 kit under `$PDK_ROOT`, GNU make, patch and Python 3 with NumPy. The bias array's layout
needs Magic 8.3 with the kit's Magic files, and its picture KLayout's Python module (the Python
in `$PYTHON_EXE`).

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make chain` | the main job: one conversion of the whole chain on transistors at the typical corner, controller co-simulated, printing both phase counts and the code |
| `make test` | the measurement tests (pytest), the bias array's layout, then the whole sign-off of the IP and of the drawn array, then the open items; `.ci/run` calls it |

While designing, `make sim BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make budget` prints the error budget from the last sign-off run's logs. `make layout` draws the
bias array's GDS under build/layout (make chain, sim, signoff and test do this first, because the
benches simulate the extracted array), and `make layout_png` redraws its picture in doc/.
`make crossings` runs each
block's shortest bench at the crossings of process, supply, temperature and passives, outside
CI; doc/crossings.rst has its corners and results.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file: pixel, pixel_bank, bias_array, bias, ota, integrator, comparator, phase_generator, reference_mux, level_up, level_down and the analog top pixtherm |
| bench/ | ngspice decks and command benches of the specification's rows, the board around the top, the photodiode bench model and the controller's co-simulation wrapper |
| layout/ | the bias array's layout, a Magic Tcl script on the kit's device generators |
| rtl/ | the controller in SystemVerilog |
| scripts/ | error budget, trim, stand-in quantizer, the benches' measurements and the layout picture |
| signoff/ | the sign-off configurations of the IP and of the drawn bias array, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review, the bias array's layout with its picture, and one note for each design failure met |
