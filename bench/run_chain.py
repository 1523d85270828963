#!/usr/bin/env python3
"""Chain bench: the whole analog top on transistors with the controller co-simulated.

DC levels of COL and REP are taken in each DEM state, with the clock high and run low as in a
gap. The transients take each pixel bank as one pixel of eightfold devices on one photodiode
node (bench/pixel_bank_folded.sp): the eight pixels of a bank are identical and driven alike
here, and the bench prints how far the folded banks' DC levels lie from the eight pixels'. Figures
go to standard output as name = value.

At typ the conversion runs as one transient from the operating point of phase 1's first DEM
state through both phases and every gap, in pieces of one slot and the gap after it; each piece
goes on from the node voltages where the last one ended. At the other corners, for CI's time,
the two phases run side by side and each runs its slots only, each from a quarter period before
the falling edge at which run rises to a quarter period after run falls. There the first slot of
a phase starts from that DEM state's operating point, and a later slot from the operating point
of its own state for the front end (pixels, bias, array and the steering's level shifters) and
from the node voltages where the last slot ended for everything else: in a gap the integrator's
summing node is cut off from its input and reset switches, so it holds its charge, and the rest
of the clocked circuit is in the same state at both points. The controller model replays the
rising edges and bits seen so far, with the edges of a gap that was not run filled in with run
low, before it takes the clock.

With --checks the bench runs what the conversion takes as given: the last slot of phase 1 and
the first of phase 2, each on through the gap after it, show how far COL less REP is from the
next state's DC level where the next slot's run would start, and how far the integrator's
charge moved in the gap; one slot with the integrator's input plate on REP in both phases gives
the modulator's offset from its ones and its final integrator charge.

Every run integrates with gear: the trapezoidal rule left ringing on the comparator's internal
nodes and on its input after each decision, and with it the comparator decided wrongly on
inputs of 80 mV and more (failure note 'Trapezoidal ringing in the chain'). Where ngspice gives
up inside a slot, the part before the last quarter period ahead of a falling edge that it passed
is kept and the run goes on from there; where it gives up before any such point, the slot runs
again with the next of a few option sets, two periods only.

Beside the transients the bench takes the real-number model's parameters from block
simulations of this corner (scripts/model_params.py) and runs the model with the same slots and
gaps, without noise, since the transistors are silent in a transient. model_error is the
model's ones-count less the transistors' in each phase.
"""

import collections
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import model_params  # noqa: E402
import ngspice_run  # noqa: E402
import run_model  # noqa: E402
import spicedata  # noqa: E402
from wrdata import DataError  # noqa: E402

SLOT_CYCLES = 32
GAP_CYCLES = 16
SLOTS = 5
VREF = 0.3
PERIOD = 488.28125e-9
START_CYCLE = 2
PHASE_CYCLES = SLOTS * (SLOT_CYCLES + GAP_CYCLES)
# a slot's run starts this many periods before run rises, a quarter period before the falling
# edge at which it rises; the comparator decides once on the held integrator in the low half
# of the clock that follows, before the slot's first phi2, as it does in the gap
LEAD = 0.25
# and ends this many periods after run falls, with the clock high and the integrator holding
TAIL = 0.75
# integration method, maximum step in ns and further options of each try of a run: gear at
# steps of at most 40 ns decided every cycle as gear at 5 ns did, within 0.4 mV of the same
# integrator levels, and the first try's looser node and current tolerances (10 uV, 0.1 nA)
# stopped half as often at slow_cold for a twentieth less CPU. A try that ngspice gives up
# on, with the kit's OSDI transistors at NaN after a latch's regeneration, is followed by one
# on another path through the same edges
STEP_TRIES = (("gear", 40.0, "vntol=1e-5 abstol=1e-10"), ("gear", 10.0, ""),
              ("gear", 10.0, "vntol=1e-5 abstol=1e-10"), ("gear", 2.0, ""),
              ("gear", 1.0, "vntol=1e-5 abstol=1e-10"))
# the checks read fractions of a femtocoulomb a cycle from the integrator's charge and
# picoamperes of leakage over a gap, which the first try's current tolerance would hide: with
# it the offset moved by up to 0.3 mV and the charge held over a gap at slow_hot from -1.04 to
# -0.02 mV at the OTA's output, so they keep the default tolerances
CHECK_TRIES = (("gear", 40.0, ""), ("gear", 10.0, ""), ("gear", 2.0, ""), ("gear", 1.0, ""))
# corners whose conversion runs as one transient through both phases and every gap; the others
# run each phase's slots alone, side by side, for CI's time
THROUGH_GAPS = ("typ",)
# priority of the other corners' runs, below the run through the gaps, which is the sign-off's
# longest serial run
SLOT_RUNS_NICE = 10
# periods that a try after a stop runs before the first option set takes over again
RETRY_PERIODS = 2
# cint over cin, both of 25 fF units
CINT_OVER_CIN = 2.0
# node voltages kept from every segment's grid
PROBES = ("v(acc)", "v(len)", "v(col)", "v(xdut.rep)", "v(xdut.intout)", "v(xdut.xintegrator.vg)")
HIERARCHY = ["spice/pixel_bank.sp", "spice/integrator.sp", "spice/reference_mux.sp"]
# the transients take each pixel bank as one pixel of eightfold devices, a fifth less CPU; the
# DC levels are taken with both, and the bench prints how far apart they are
FOLDED = ["bench/pixel_bank_folded.sp"] + HIERARCHY[1:]
BOARD = "bench/pixtherm_bench.sp"
PHOTODIODE = "bench/photodiode.sp"


class BenchError(Exception):
    pass


Run = collections.namedtuple("Run", "log edges means pieces points cpu stops")


def dem_states():
    """unit_on of each slot: one unit on in phase 1, one left out in phase 2."""
    first = [1 << slot for slot in range(SLOTS)]
    return first, [0b11111 & ~state for state in first]


def predicted_count(inputs, slot_cycles=SLOT_CYCLES, vref=VREF):
    return sum(slot_cycles * (0.5 + vin / vref) for vin in inputs)


def run_falls(slots):
    """Clock periods at which run falls at the end of each of those counted slots (0 to 9)."""
    first = START_CYCLE + GAP_CYCLES + SLOT_CYCLES
    return [first + (GAP_CYCLES + SLOT_CYCLES) * slot for slot in slots]


def run_windows(slots):
    """(rise, fall) of run in clock periods for each of those counted slots."""
    return [(fall - SLOT_CYCLES, fall) for fall in run_falls(slots)]


def slot_bounds(slot):
    """Where the run of one counted slot (0 to 9) starts and ends, in periods."""
    rise, fall = run_windows([slot])[0]
    return rise - LEAD, fall + TAIL


def held_outputs(slot):
    """The controller's (run, int_reset, unit_on) where the run of a slot starts, in the gap
    before it: int_reset is high through the first gap of each phase."""
    first, second = dem_states()
    states = first + second
    return 0, 1 if slot % SLOTS == 0 else 0, states[slot]


def fill_gap(edges, last, held):
    """The edges up to last with those of a gap that was not run filled in, bits low and run low,
    the last with the outputs held at the next run's start."""
    filled = dict(edges)
    for index in range(1, last):
        filled.setdefault(index, (0, 0) + tuple(held[1:]))
    filled[last] = (0,) + tuple(held)
    return filled


# the front end: the nodes that a DEM state sets, taken from its operating point where a later
# slot starts; every other node keeps its voltage from the end of the last slot
FRONT_END_PREFIXES = ("xdut.xcolumn.", "xdut.xreplica.", "xdut.xbias.", "xdut.xarray.", "xdut.xmux.xunit",
                      "xbuf_unit", "pdc", "pdr", "unit_on", "xdut.on", "xdut.off")
FRONT_END_NODES = ("col", "xdut.rep", "xdut.vbn", "xdut.vbc", "xdut.iota", "xdut.vcm", "xdut.vrst")


def front_end(node):
    return node in FRONT_END_NODES or node.startswith(FRONT_END_PREFIXES)


def merged_start(state, last):
    """.ic of a later slot's start: the front end from the state's operating point, the rest
    from the end of the last slot; both are dictionaries of node voltages."""
    if set(state) != set(last):
        raise BenchError("the operating point and the last slot's end hold different nodes")
    return {node: (state if front_end(node) else last)[node] for node in state}


def cut_point(start, failure_ns, period=PERIOD):
    """The last boundary (a quarter period before a falling edge) that a run from start passed
    before failing at failure_ns; None if it passed none."""
    failed_at = start + failure_ns * 1e-9 / period
    boundary = math.floor(failed_at - 0.75 - 0.01) + 0.75
    if boundary <= start:
        return None
    return float(boundary)


def retry_end(start, periods=RETRY_PERIODS):
    """Where a try after a stop ends: that many periods on, a quarter period before a falling edge."""
    return math.floor(start + periods - 0.75) + 0.75


def failure_time_ns(log):
    """Where ngspice gave up, in ns from the segment's start; None if it stopped otherwise."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    return float(match.group(1)) * 1e9 if match else None


def trim_log(text, last_edge, limit_ns):
    """Controller lines of a log up to a cut: edges up to last_edge and results up to limit_ns."""
    kept = []
    for line in text.splitlines():
        edge = re.match(r"controller: edge (\d+) ", line)
        result = re.search(r"time_ns (\d+)", line)
        if edge and int(edge.group(1)) > last_edge:
            continue
        if line.startswith("controller:") and result and int(result.group(1)) > limit_ns:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def slot_means(bounds, probes, windows):
    """Mean input of each slot from the segments' integrals of (col - rep) and of time with run
    high; windows are the slots' (rise, fall) in periods."""
    sums = [[0.0, 0.0] for _ in windows]
    for (start, end), (acc, length) in zip(bounds, probes):
        slots = [index for index, (rise, fall) in enumerate(windows) if start < fall and rise < end]
        if len(slots) > 1:
            raise BenchError(f"the segment from {start} to {end} periods holds more than one slot")
        if slots:
            sums[slots[0]][0] += acc
            sums[slots[0]][1] += length
        elif abs(length) > 1e-3:
            raise BenchError(f"run was high in the segment from {start} to {end} periods, outside every slot")
    for index, (_, length) in enumerate(sums):
        if length <= 0:
            raise BenchError(f"run was never high in slot {index + 1}")
    return [acc / length for acc, length in sums]


def value_at(pieces, position, name):
    """A probe's value on the grid of the segment that holds position (in periods)."""
    for start, reached, times, values in pieces:
        if start <= position <= reached:
            local = (position - start) * PERIOD
            index = min(range(len(times)), key=lambda i: abs(times[i] - local))
            if abs(times[index] - local) > 1e-12:
                raise BenchError(f"the grid holds no point at {position} periods")
            return values[name][index]
    raise BenchError(f"no segment reached {position} periods")


def count_ones(edges):
    """Ones that the controller counted: bits seen at a rising edge with run high."""
    return sum(bit for bit, run, _, _ in edges.values() if run)


def offset_input(ones, cycles, charge_change, vref=VREF):
    """Input-referred level of a run of cycles from its ones and the change of the voltage
    across cint (out less vg) over those cycles.

    Each phi2 moves the voltage across cint by (cin vin + cfb vref (1 - 2 bit)) / cint, so the
    ones give vin to within a count and the charge left on cint gives the rest.
    """
    return vref * (ones / cycles - 0.5) + CINT_OVER_CIN * charge_change / cycles


def parse_edges(text):
    """Rising edges that the controller saw: {index: (bit, run, int_reset, unit_on)}."""
    edges = {}
    pattern = r"^controller: edge (\d+) bit (\d) run (\d) reset (\d) unit (\d+)"
    for match in re.finditer(pattern, text, re.M):
        edges[int(match.group(1))] = tuple(int(group) for group in match.groups()[1:])
    return edges


def replay_text(edges, last):
    """The controller's replay file: edges 1 to last, and the outputs it must then hold."""
    missing = [index for index in range(1, last + 1) if index not in edges]
    if missing:
        raise BenchError(f"the controller reported no rising edge {missing[0]}")
    _, run, reset, unit = edges[last]
    lines = [f"{last} {START_CYCLE} {run} {reset} {unit}"]
    lines += [str(edges[index][0]) for index in range(1, last + 1)]
    return "\n".join(lines) + "\n"


def parse_controller(text):
    match = re.search(r"controller: ones1 (\d+) ones2 (\d+) code (-?\d+)", text)
    if not match:
        raise BenchError("the controller never asserted done")
    return tuple(int(group) for group in match.groups())


def parse_phase_one(text):
    match = re.search(r"controller: phase one ones1 (\d+)", text)
    if not match:
        raise BenchError("the controller never finished phase 1")
    return int(match.group(1))


def parse_levels(text):
    levels = {}
    for match in re.finditer(r"^level (\d+) (\d+) col ([-+0-9.eE]+) rep ([-+0-9.eE]+)", text, re.M):
        levels[(int(match.group(1)), int(match.group(2)))] = (float(match.group(3)), float(match.group(4)))
    if len(levels) != 2 * SLOTS:
        raise BenchError(f"found {len(levels)} of {2 * SLOTS} DC levels")
    return levels


def cosimulator_model(name, compiled, folder):
    """The d_cosim model of a module compiled by Icarus, named by its path from the run folder:
    ngspice lowercases sim_args, and a path with a capital letter then names no file."""
    path = os.path.relpath(compiled, folder)
    if path != path.lower():
        raise BenchError(f"the co-simulator's path from the run folder, {path}, holds a capital letter")
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{path}"]'


def ic_values(values, kinds, sample=0):
    """Every node voltage at one sample, but for nodes that bench sources, bridges or probes drive."""
    nodes = {}
    for name, samples in values.items():
        if kinds[name] != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if (node in ("vdda", "vddd", "rst_n", "start", "acc", "len")
                or node.endswith("_s") or node.endswith("_d") or node.endswith("_x")):
            continue
        nodes[node] = samples[sample]
    if not nodes:
        raise BenchError("the operating point gave no node voltages")
    return nodes


def format_ic(nodes):
    return [f".ic v({node})={value:.9g}" for node, value in nodes.items()]


def ic_lines(values, kinds, sample=0):
    """.ic of every node voltage at one sample, but for nodes that bench sources, bridges or probes drive."""
    return format_ic(ic_values(values, kinds, sample))


class Chain:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vddd = float(os.environ["SIGNOFF_VDDD"])

    def compile_controller(self):
        command = ["iverilog", "-g2012", "-o", str(self.folder / "controller"),
                   str(ROOT / "bench/chain_controller.sv"), str(ROOT / "rtl/controller.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode:
            raise BenchError("iverilog failed: " + result.stderr.strip())

    def preamble(self, title, top="spice/pixtherm.sp", options="method=gear reltol=1e-3", hierarchy=FOLDED):
        includes = [self.header, self.netlist] + [str(ROOT / path) for path in hierarchy]
        includes += [str(top if pathlib.Path(top).is_absolute() else ROOT / top),
                     str(ROOT / PHOTODIODE), str(ROOT / BOARD)]
        lines = [title] + [f".include {path}" for path in includes]
        lines.append(f".options {options}")
        return lines

    def run(self, name, lines):
        log, _ = ngspice_run.run(self.folder, name, "\n".join(lines + [".end"]) + "\n")
        return log

    def dc_levels(self, hierarchy, name, with_states=True):
        """COL and REP levels in each DEM state, with the clock high, run low and the integrator
        reset as in the first gap of a phase, and, with_states, the node voltages of each state
        there (else None)."""
        first, second = dem_states()
        # a teraohm from every node settles the few nodes that only junctions hold at DC
        lines = self.preamble("chain dc levels", options="method=gear reltol=1e-3 rshunt=1e12",
                              hierarchy=hierarchy)
        lines += [f"vclock clk_s 0 {self.vddd}", "vrun run_d 0 0", f"vreset int_reset_d 0 {self.vddd}"]
        lines += [f"vunit{bit} unit_on{bit}_d 0 0" for bit in range(SLOTS)]
        lines += [".control", "set filetype=ascii"]
        for phase, states in enumerate((first, second), start=1):
            for slot, state in enumerate(states):
                for bit in range(SLOTS):
                    level = self.vddd if state >> bit & 1 else 0.0
                    lines.append(f"alter vunit{bit} dc = {level}")
                lines.append("op")
                if with_states:
                    lines.append(f"write {name}{phase}{slot}.raw")
                lines.append("let colv = v(col)")
                lines.append("let repv = v(xdut.rep)")
                lines.append(f'echo "level {phase} {slot} col $&colv rep $&repv"')
        lines += [".endc"]
        log = self.run(name, lines)
        if not with_states:
            return parse_levels(log), None
        starts = [ic_values(*spicedata.read_ascii_raw(self.folder / f"{name}{phase}{slot}.raw"))
                  for phase in (1, 2) for slot in range(SLOTS)]
        return parse_levels(log), starts

    def transient_deck(self, folder, name, initial, bounds, step_ns, top, method, extra, held):
        """One run in folder with the co-simulated controller, from bounds[0] to bounds[1]
        periods, each a quarter period before a falling edge; held is the controller's (run,
        int_reset, unit_on) at the start."""
        stop = (bounds[1] - bounds[0]) * PERIOD
        low, high = 0.4 * self.vddd, 0.6 * self.vddd
        pins = [("slot", bit, SLOT_CYCLES >> bit & 1) for bit in range(11, -1, -1)]
        pins += [("gap", bit, GAP_CYCLES >> bit & 1) for bit in range(7, -1, -1)]
        digital = " ".join(f"d{kind}{bit}" for kind, bit, _ in pins)
        # interp writes the solution on a grid of quarter periods, the runs' ends among them
        options = f"method={method} reltol=1e-3 interp" + (f" {extra}" if extra else "")
        lines = self.preamble(f"chain transient {name}", top, options)
        lines += [
            "* clock with real edges, high at the start and falling a quarter period later",
            f"vclock clk_s 0 pulse({{vddd}} 0 {PERIOD / 4 - 0.5e-9:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.8g})",
            "vreset_n rst_n 0 {vddd}",
            "vstart start 0 0",
        ]
        lines += [
            "* the controller takes the clock at the source: the pin's own wiggle at threshold made extra events",
            "aclock_in [clk_s] [dclk] clock_in",
            f".model clock_in adc_bridge in_low={0.5 * self.vddd:.4g} in_high={0.5 * self.vddd:.4g} "
            "rise_delay=50p fall_delay=50p",
            "* pins that hold one level",
        ]
        lines += [f"a{kind}{bit} d{kind}{bit} {'one' if level else 'zero'}" for kind, bit, level in pins]
        lines += [
            ".model one d_pullup",
            ".model zero d_pulldown",
            "ainputs [rst_n start bit] [drst_n dstart dbit] inputs",
            f".model inputs adc_bridge in_low={low:.4g} in_high={high:.4g} rise_delay=50p fall_delay=50p",
            f"acontroller [dclk drst_n dstart {digital} dbit] [drun dreset dunit4 dunit3 dunit2 dunit1 dunit0 ddone] controller",
            cosimulator_model("controller", self.folder / "controller", folder),
            "aoutputs [drun dreset dunit4 dunit3 dunit2 dunit1 dunit0] "
            "[run_x int_reset_x unit_on4_x unit_on3_x unit_on2_x unit_on1_x unit_on0_x] outputs",
            f".model outputs dac_bridge out_low=0 out_high={self.vddd} t_rise=100p t_fall=100p",
            "* the bridges' levels reach the analog only after the operating point, so for the first",
            "* 2 ns the drivers' inputs hold the levels that the controller starts the segment with",
        ]
        run, reset, unit = held
        levels = {"run": run, "int_reset": reset}
        levels.update({f"unit_on{bit}": unit >> bit & 1 for bit in range(SLOTS)})
        lines += [f"bhold_{pin} {pin}_d 0 v = time < 2e-9 ? {level * self.vddd:g} : v({pin}_x)"
                  for pin, level in levels.items()]
        lines += [
            "* probes: integrals of col - rep and of time while run is high, for the mean level of the slot",
            "bacc 0 acc i = 1e-3 * (v(col) - v(xdut.rep)) * 0.5 * (1 + tanh((v(run) - {vddd} / 2) / 0.05))",
            "cacc acc 0 1n",
            "blen 0 len i = 1e-3 * 0.5 * (1 + tanh((v(run) - {vddd} / 2) / 0.05))",
            "clen len 0 1n",
            ".ic v(acc)=0 v(len)=0",
        ]
        lines += initial
        lines += [
            ".control",
            # xspice cuts trtol to 1 for its code models; 7 is the analog default, and gear at 14
            # let the comparator decide wrongly on inputs of 80 mV and more
            "set xtrtol=7",
            "set filetype=ascii",
            # the step limit bounds the quiet parts of each period; a run that ngspice gives up on
            # still writes the grid up to its last good step
            f"tran {PERIOD / 4:.9g} {stop:.9g} 0 {step_ns:g}n",
            "write end.raw",
            "rusage all",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def piece(self, folder, name, initial, start, target, top, held, tries):
        """Run from start towards target periods. Returns how far the run got, with the log up to
        there, the node voltages there, the probes' grid up to there, CPU seconds, time points and
        the runs that stopped."""
        cpu, points, stops = 0.0, 0, 0
        raw = pathlib.Path(folder) / "end.raw"
        for count, (method, step_ns, extra) in enumerate(tries, start=1):
            # a try after a stop runs only past the edges that stopped the last one, so that the
            # first try's options take the rest of the slot again
            if count > 1:
                target = min(target, retry_end(start))
            deck = self.transient_deck(folder, name, initial, (start, target), step_ns, top, method, extra, held)
            if raw.exists():
                raw.unlink()
            try:
                log, seconds = ngspice_run.run(folder, name, deck)
                reached = target
            except ngspice_run.SimulationError as error:
                seconds = error.cpu
                stops += 1
                log_path = pathlib.Path(folder) / f"{name}.log"
                kept = log_path.rename(log_path.with_name(f"{name}.try{count}.log"))
                log = kept.read_text(errors="replace")
                failed_ns = failure_time_ns(log)
                reached = None if failed_ns is None or not raw.exists() else cut_point(start, failed_ns)
            cpu += seconds
            timepoints = re.search(r"^Transient timepoints = (\d+)", log, re.M)
            points += int(timepoints.group(1)) if timepoints else 0
            if reached is None:
                continue
            values, kinds = spicedata.read_ascii_raw(raw)
            local = (reached - start) * PERIOD
            index = min(range(len(values["time"])), key=lambda i: abs(values["time"][i] - local))
            if abs(values["time"][index] - local) > 1e-12:
                raise BenchError(f"{name}: the grid holds no point at {reached} periods")
            if not all(math.isfinite(samples[index]) for samples in values.values()):
                raise BenchError(f"{name}: the solution at {reached} periods is not finite")
            grid = (values["time"][:index + 1], {probe: values[probe][:index + 1] for probe in PROBES})
            last = int(round(reached - 0.75))
            log = trim_log(log, last, local * 1e9)
            return reached, log, ic_values(values, kinds, sample=index), grid, cpu, points, stops
        raise BenchError(f"{name}: ngspice gave up before the first boundary in all {len(tries)} "
                         f"tries; the last is in {kept}")

    def chain_run(self, name, slots, states, ends=None, top="spice/pixtherm.sp", tries=STEP_TRIES):
        """The runs of the counted slots given (0 to 9), one after another; states are the node
        voltages of every DEM state's operating point, and ends takes the run of a slot on to
        another end, in periods (through the next gap, to the next slot's start). Returns the run
        with its log, edges, mean input of each slot, the probes' grid of each piece, and the time
        points, CPU seconds and stopped runs of all its ngspice runs."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(folder)
        replay = folder / "replay.txt"
        edges, logs, pieces, probes = {}, [], [], []
        points, cpu, stops = 0, 0.0, 0
        initial = None
        for order, slot in enumerate(slots):
            start, stop = slot_bounds(slot)
            stop = (ends or {}).get(slot, stop)
            held = held_outputs(slot)
            last = int(round(start - 0.75))
            if order == 0 or pieces[-1][1] < start:
                # a new start: the first slot from its operating point, a later one from its
                # operating point's front end and the last slot's end for the rest
                initial = states[slot] if order == 0 else merged_start(states[slot], initial)
                edges = fill_gap(edges, last, held)
            position = start
            while position < stop:
                if position != start:
                    last = int(round(position - 0.75))
                    held = edges[last][1:]
                replay.write_text(replay_text(edges, last))
                index = len(pieces)
                reached, log, initial, grid, seconds, count, failed = self.piece(
                    folder, f"{name}{index}", format_ic(initial), position, stop, top, held, tries)
                cpu += seconds
                points += count
                stops += failed
                if "controller: replay mismatch" in log:
                    raise BenchError(f"{name}{index}: the controller's replay did not reach the held outputs")
                edges.update(parse_edges(log))
                logs.append(log)
                pieces.append((position, reached) + grid)
                probes.append((grid[1]["v(acc)"][-1], grid[1]["v(len)"][-1]))
                position = reached
        means = slot_means([piece[:2] for piece in pieces], probes, run_windows(slots))
        return Run("\n".join(logs), edges, means, pieces, points, cpu, stops)

    def offset_top(self):
        """The analog top with the integrator's input plate on REP in both phases."""
        text = (ROOT / "spice/pixtherm.sp").read_text()
        pattern = re.compile(r"^(xintegrator\s+)col(\s+rep\s)", re.M)
        if len(pattern.findall(text)) != 1:
            raise BenchError("cannot find the integrator's column input in the analog top")
        path = self.folder / "pixtherm_offset.sp"
        path.write_text(pattern.sub(r"\1rep\2", text))
        return path


def prepare(folder):
    chain = Chain(folder)
    ngspice_run.write_spiceinit(folder)
    chain.compile_controller()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        eight = pool.submit(chain.dc_levels, HIERARCHY, "levels", False)
        one = pool.submit(chain.dc_levels, FOLDED, "states")
        (levels, _), (folded, states) = eight.result(), one.result()
    apart = max(abs(levels[key][0] - levels[key][1] - folded[key][0] + folded[key][1]) for key in levels)
    print(f"fold_check_uv = {1e6 * apart:.3f}")
    return chain, levels, states


def through_gaps_ends(done):
    """Ends that take every counted slot's run on through the gap after it to the next slot's
    start, and the last one to done."""
    ends = {slot: slot_bounds(slot + 1)[0] for slot in range(2 * SLOTS - 1)}
    ends[2 * SLOTS - 1] = done
    return ends


def phase_counts(runs):
    """Each phase's ones from the controller's own report, checked against the bits it saw with
    run high: one run through the whole conversion, or one run a phase."""
    if len(runs) == 1:
        (run,) = runs
        first, second, _ = parse_controller(run.log)
        seen = count_ones(run.edges)
    else:
        first, second = count_ones(runs[0].edges), count_ones(runs[1].edges)
        if parse_controller(runs[1].log)[1] != second:
            raise BenchError("the controller's phase 2 count differs from the bits it saw with run high")
        seen = first + second
        run = runs[0]
    if parse_phase_one(run.log) != first or seen != first + second:
        raise BenchError("the controller's counts differ from the bits it saw with run high")
    return first, second


def conversion(folder):
    """A whole conversion: at the corners of THROUGH_GAPS one run through both phases and every
    gap, elsewhere both phases side by side with their slots only; phase 2's last slot runs on
    past the rising edge after run falls, where the controller asserts done."""
    chain, levels, states = prepare(folder)
    done = run_falls([2 * SLOTS - 1])[0] + 1.75
    whole = os.environ["SIGNOFF_CORNER"] in THROUGH_GAPS
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        modeled = pool.submit(model_counts, chain.folder)
        if whole:
            runs = [pool.submit(chain.chain_run, "conversion", list(range(2 * SLOTS)), states,
                                through_gaps_ends(done))]
        else:
            runs = [pool.submit(chain.chain_run, "phase1", list(range(SLOTS)), states),
                    pool.submit(chain.chain_run, "phase2", list(range(SLOTS, 2 * SLOTS)), states,
                                {2 * SLOTS - 1: done})]
        runs, modeled = [run.result() for run in runs], modeled.result()

    ones = phase_counts(runs)
    means = [mean for run in runs for mean in run.means]
    inputs = {phase: [levels[(phase, slot)][0] - levels[(phase, slot)][1] for slot in range(SLOTS)]
              for phase in (1, 2)}
    print(f"through_gaps = {int(whole)}")
    for phase in (1, 2):
        window = means[(phase - 1) * SLOTS:phase * SLOTS]
        print(f"dc_input_mv_{phase} = {1e3 * sum(inputs[phase]) / SLOTS:.4f}")
        print(f"run_input_mv_{phase} = {1e3 * sum(window) / SLOTS:.4f}")
        print(f"predicted_{phase} = {predicted_count(inputs[phase]):.3f}")
        print(f"predicted_from_run_{phase} = {predicted_count(window):.3f}")
        print(f"ones_{phase} = {ones[phase - 1]}")
    print(f"code = {ones[0] - ones[1]}")
    print(f"tran_points = {sum(run.points for run in runs)}")
    print(f"tran_cpu_s = {sum(run.cpu for run in runs):.1f}")
    # runs that ngspice gave up on; their points and CPU are in the figures above
    print(f"tran_stops = {sum(run.stops for run in runs)}")
    for phase in (1, 2):
        print(f"count_error = {ones[phase - 1] - predicted_count(inputs[phase]):.3f}")
    for phase in (1, 2):
        print(f"model_ones_{phase} = {modeled[phase - 1]}")
    for phase in (1, 2):
        print(f"model_error = {modeled[phase - 1] - ones[phase - 1]}")


def model_counts(folder):
    """Both phase counts of the real-number model on this corner's parameters, noise off."""
    work = pathlib.Path(folder) / "model"
    work.mkdir(exist_ok=True)
    params = model_params.quiet(model_params.corner_params(work)[0])
    (first, second, _), = run_model.run(run_model.built("verilator"), "verilator", params, 1, SLOT_CYCLES,
                                        GAP_CYCLES, 1, work=work)
    return first, second


def checks(folder):
    """What the conversion's runs take as given, side by side: the last slot of phase 1 and the
    first of phase 2, each run on through the gap after it to where the next slot's run starts,
    and one slot with the integrator's input plate on REP for the modulator's offset."""
    chain, levels, states = prepare(folder)
    last, first = SLOTS - 1, SLOTS
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        between = pool.submit(chain.chain_run, "between", [last], states, {last: slot_bounds(first)[0]},
                              tries=CHECK_TRIES)
        within = pool.submit(chain.chain_run, "within", [first], states, {first: slot_bounds(first + 1)[0]},
                             tries=CHECK_TRIES)
        offset = pool.submit(chain.chain_run, "offset", [0], states, None, chain.offset_top(), CHECK_TRIES)
        between, within, offset = between.result(), within.result(), offset.result()

    # COL less REP where the next slot's run starts, against that state's DC level
    for name, run, slot, state in (("gap_settling_mv", between, first, (2, 0)),
                                   ("inner_gap_settling_mv", within, first + 1, (2, 1))):
        position = slot_bounds(slot)[0]
        level = value_at(run.pieces, position, "v(col)") - value_at(run.pieces, position, "v(xdut.rep)")
        print(f"{name} = {1e3 * (level - levels[state][0] + levels[state][1]):.4f}")
    # the voltage across cint over the gap within phase 2, which the conversion does not run
    held = [value_at(within.pieces, position, "v(xdut.intout)")
            - value_at(within.pieces, position, "v(xdut.xintegrator.vg)")
            for position in (slot_bounds(first)[1], slot_bounds(first + 1)[0])]
    print(f"gap_hold_mv = {1e3 * (held[1] - held[0]):.4f}")

    # voltage across cint just after the reset opens, and after the slot
    rise = run_windows([0])[0][0] + 0.25
    across = [value_at(offset.pieces, position, "v(xdut.intout)")
              - value_at(offset.pieces, position, "v(xdut.xintegrator.vg)")
              for position in (rise, offset.pieces[-1][1])]
    offset_ones = count_ones(offset.edges)
    cycles = offset_input(offset_ones, SLOT_CYCLES, across[1] - across[0])
    # the reset's own charge, once a phase, referred to the input over a phase's cycles
    reset = CINT_OVER_CIN * across[0] / (SLOTS * SLOT_CYCLES)
    print(f"offset_ones = {offset_ones}")
    print(f"cycle_offset_mv = {1e3 * cycles:.4f}")
    print(f"reset_offset_mv = {1e3 * reset:.4f}")
    print(f"offset_mv = {1e3 * (cycles + reset):.4f}")
    print(f"checks_cpu_s = {between.cpu + within.cpu + offset.cpu:.1f}")
    print(f"checks_stops = {between.stops + within.stops + offset.stops}")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if os.environ["SIGNOFF_CORNER"] not in THROUGH_GAPS or arguments:
        os.nice(SLOT_RUNS_NICE)
    if arguments == ["--checks"]:
        checks(folder)
    elif not arguments:
        conversion(folder)
    else:
        raise BenchError("usage: run_chain.py [--checks]")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, DataError, ngspice_run.SimulationError, model_params.ParameterError,
            run_model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
