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

Figures are from the schematic (kit transistors, junction areas from the kit's wrappers, estimated
wire loads) at the typical corner unless the row says otherwise. Nothing was extracted in run D.
The bias array has been drawn since (reference manual, 'Bias array layout'), and every bench that
holds it now simulates its extracted netlist. The real-number model does not exist yet. Only `SIGNOFF PASS` from `signoff run` signs the IP off; the
open items are in signoff/pending.

| row | limit | figure | source | run |
|---|---|---|---|---|
| curvature | within +-0.8 C (stretch +-0.3 C) | -0.033 to +0.065 C | schematic, typ | D |
| trim_error | within +-1.5 C at 3 sigma (stretch +-1.0 C) | 0.41 C worst, typ at 85 C; 30 samples at -20, 30 and 85 C | schematic, typ, slow_hot, fast_cold | D |
| ratio_error | within +-0.2 % at 3 sigma | -0.006 to +0.016 % (30 samples); drawn array -0.006 to +0.0175 % | schematic, typ (D); extracted array, typ (L) | D, L |
| ota_phase_margin | at least 60 deg | 70.4 deg worst (fast_cold, reset); 74.6 typ, 79.1 slow_hot, 71.3 slow_cold; DC gain 91.8 dB or more | schematic, every corner | E |
| bias_startup | at most 100 us | 15.0 us worst (slow_cold, from the dead state); dead state 9.8 typ, 10.0 slow_hot, 9.3 fast_cold; ramps 7.0 worst (slow_cold, 1 us) | schematic, every corner | F |
| count_error_typ | within +-4 counts | +0.04 (phase 1: 80 ones, 79.96 predicted) and +0.44 (phase 2: 61 ones, 60.56 predicted), code 19; modulator offset 0.0 mV (80 of 160 ones) | schematic, typ | D |
| count_error | within +-4 counts | +1.95 worst (slow_hot, phase 2); slow_hot +0.76 and +1.95, slow_cold +0.52 and +0.83, fast_cold -1.18 and -0.85 | schematic, every corner | D |
| model_agreement, resolution | +-3 counts, 0.15 C rms | the real-number model is not built yet | model | |
| power | at most 160 uW | analog 29.0 uW; the controller's share waits for the routed netlist | schematic, typ | D |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | the controller's bench, reset test and flow are not built yet | | |

Run D is `bash .ci/run` (the measurement tests, then `signoff run signoff/pixtherm.toml`) in a
fresh clone of commit dd6198e with an empty HOME, on 2026-12-21. Its verdict was SIGNOFF OPEN:
every row it could measure was met, and the rows left open are in signoff/pending.

Run E is `signoff sim signoff/pixtherm.toml ota --corner CORNER` at each of the four corners on
2026-12-21, on the sources of commit 9489267. Run F is `signoff sim signoff/pixtherm.toml startup
--corner CORNER` at each of the four corners on 2026-12-21, on the sources of the commit that adds
the start from the dead state.

Run L is `signoff run signoff/bias_array.toml -j 2` (SIGNOFF PASS in 170 s on two cores: no DRC
violation, LVS match, ratio row on the extracted array alone) and `signoff sim
signoff/pixtherm.toml ratio --corner typ -j 2`, both on commit cb08bf6, on 2026-12-21. The
whole sign-off of the IP has not been run since the array was drawn.

The chain's transient takes steps of at most 5 ns, in segments of twelve clock periods (the
last up to eighteen); where ngspice gives up at a latch's edge, the bench keeps the part before
the last segment boundary and goes on from there (failure note 'Long transients stopped by NaN
in the transistor models'). In run D the conversion at typ took 110,046 time points and 1,373
CPU seconds beside seven other transients on eight cores, more than the plan's 15 CPU minutes.
The whole run took 37 minutes, 33 of them in the chain, whose typ corner finished after 24.
`make chain` runs the typ corner alone; it was not timed on its own after this change.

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
