#!/usr/bin/env python3
"""Chain bench: the whole analog top on transistors with the controller co-simulated.

DC levels of COL and REP are taken in each DEM state. Three transients then run side by
side from operating points: phase 1 of a conversion with short slots, on through the first
gap of phase 2; phase 2 alone, from the operating point of its first DEM state with the
controller replayed through phase 1; and one slot with the integrator's input plate on REP
in both phases, whose ones and final integrator charge give the modulator's offset. The two
phases may run apart because the integrator is reset at the start of each phase; the first
run's levels at the end of phase 2's first gap, against phase 2's DC levels, show that COL and
REP have settled there. Figures go to standard output as name = value.

A transient runs in segments that end in the middle of a gap. A segment starts from the node
voltages at the end of the last one, and the controller model replays the edges and bits seen
so far before it takes the clock. Where ngspice gives up inside a segment, the part before the
last quarter period ahead of a falling edge that it passed is kept and the run goes on from
there; where it gives up before any such point, the segment is run again with the other
integration method or shorter steps, up to a fixed number of tries.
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

import ngspice_run  # noqa: E402
import spicedata  # noqa: E402
from wrdata import DataError  # noqa: E402

SLOT_CYCLES = 32
GAP_CYCLES = 16
SLOTS = 5
VREF = 0.3
PERIOD = 488.28125e-9
START_CYCLE = 2
PHASE_CYCLES = SLOTS * (SLOT_CYCLES + GAP_CYCLES)
# a run ends this many periods after its last slot's run falls, with the clock high
SEGMENT_TAIL = 4.75
# the controller's outputs out of reset: run low, int_reset high, the first unit on
RESET_OUTPUTS = (0, 1, 1)
# integration method and maximum step in ns of each try of a segment: a try that ngspice gives
# up on, with the kit's OSDI transistors at NaN after a latch's regeneration, is followed by
# one on another path through the same edges. At fast_cold neither 20 ns nor 5 ns steps give
# figures that are settled yet (failure note 'Run time of the chain'); 20 ns costs a third less
STEP_TRIES = (("trap", 20.0), ("gear", 20.0), ("trap", 5.0), ("gear", 5.0), ("trap", 1.0), ("gear", 1.0))
# periods that a try after a stop runs before the first method takes over again
RETRY_PERIODS = 2
# cint over cin, both of 25 fF units
CINT_OVER_CIN = 2.0
# node voltages kept from every segment's grid
PROBES = ("v(acc)", "v(len)", "v(col)", "v(xdut.rep)", "v(xdut.intout)", "v(xdut.xintegrator.vg)")
HIERARCHY = ["spice/pixel_bank.sp", "spice/integrator.sp", "spice/reference_mux.sp"]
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


def segment_ends(start, end):
    """Where the segments of a run from start to end periods end: a quarter period before the
    falling edge in the middle of each gap, and at the run's end, with no segment shorter than a
    gap at either end."""
    middles = [fall + GAP_CYCLES // 2 + 0.75 for fall in run_falls(range(2 * SLOTS))]
    return [middle for middle in middles if start + GAP_CYCLES < middle < end - GAP_CYCLES] + [end]


def next_boundary(position, ends):
    return next(end for end in ends if end > position)


def cut_point(start, failure_ns, period=PERIOD):
    """The last boundary (a quarter period before a falling edge) that a run from start passed
    before failing at failure_ns; None if it passed none after the controller has started."""
    failed_at = start + failure_ns * 1e-9 / period
    boundary = math.floor(failed_at - 0.75 - 0.01) + 0.75
    if boundary <= start or boundary < START_CYCLE + 1.75:
        return None
    return float(boundary)


def retry_end(start, periods=RETRY_PERIODS):
    """Where a try after a stop ends: that many periods on, a quarter period before a falling edge."""
    return math.floor(start + periods - 0.75) + 0.75 if start else START_CYCLE + periods + 0.75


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


def zero_edges(last, held):
    """Edges 1 to last with every bit low, the last with the outputs held: phase 1 replayed for
    a run of phase 2 alone, whose ones1 is then never used."""
    edges = {index: (0, 0, 1, 1) for index in range(1, last)}
    edges[last] = (0,) + tuple(held)
    return edges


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


def ic_lines(values, kinds, sample=0):
    """.ic of every node voltage at one sample, but for nodes that bench sources, bridges or probes drive."""
    lines = []
    for name, samples in values.items():
        if kinds[name] != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if (node in ("vdda", "vddd", "rst_n", "start", "acc", "len")
                or node.endswith("_s") or node.endswith("_d") or node.endswith("_x")):
            continue
        lines.append(f".ic v({node})={samples[sample]:.9g}")
    if not lines:
        raise BenchError("the operating point gave no node voltages")
    return lines


class Chain:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    def compile_controller(self):
        command = ["iverilog", "-g2012", "-o", str(self.folder / "controller"),
                   str(ROOT / "bench/chain_controller.sv"), str(ROOT / "rtl/controller.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode:
            raise BenchError("iverilog failed: " + result.stderr.strip())

    def preamble(self, title, top="spice/pixtherm.sp", options="method=gear reltol=1e-3"):
        includes = [self.header, self.netlist] + [str(ROOT / path) for path in HIERARCHY]
        includes += [str(top if pathlib.Path(top).is_absolute() else ROOT / top),
                     str(ROOT / PHOTODIODE), str(ROOT / BOARD)]
        lines = [title] + [f".include {path}" for path in includes]
        lines.append(f".options {options}")
        return lines

    def run(self, name, lines):
        log, _ = ngspice_run.run(self.folder, name, "\n".join(lines + [".end"]) + "\n")
        return log

    def dc_levels(self):
        """COL and REP levels in each DEM state, with the integrator reset and the clock still, and
        the node voltages where phase 1 starts (clock low) and where phase 2 does (clock high)."""
        first, second = dem_states()
        # a teraohm from every node settles the few nodes that only junctions hold at DC
        lines = self.preamble("chain dc levels", options="method=gear reltol=1e-3 rshunt=1e12")
        lines += ["vclock clk_s 0 0", "vrun run_d 0 0", f"vreset int_reset_d 0 {self.vddd}"]
        lines += [f"vunit{bit} unit_on{bit}_d 0 0" for bit in range(SLOTS)]
        lines += [".control", "set filetype=ascii"]
        for phase, states in enumerate((first, second), start=1):
            for slot, state in enumerate(states):
                for bit in range(SLOTS):
                    level = self.vddd if state >> bit & 1 else 0.0
                    lines.append(f"alter vunit{bit} dc = {level}")
                lines.append("op")
                if phase == 1 and slot == 0:
                    lines.append("write idle.raw")
                lines.append("let colv = v(col)")
                lines.append("let repv = v(xdut.rep)")
                lines.append(f'echo "level {phase} {slot} col $&colv rep $&repv"')
        lines.append(f"alter vclock dc = {self.vddd}")
        lines.append("op")
        lines.append("write idle2.raw")
        lines += [".endc"]
        log = self.run("levels", lines)
        starts = [ic_lines(*spicedata.read_ascii_raw(self.folder / name)) for name in ("idle.raw", "idle2.raw")]
        return parse_levels(log), starts

    def transient_deck(self, name, initial, bounds, step_ns, top="spice/pixtherm.sp", method="gear",
                       held=RESET_OUTPUTS):
        """One segment of a run with the co-simulated controller, from bounds[0] to bounds[1] periods;
        held is the controller's (run, int_reset, unit_on) at the segment's start."""
        first = bounds[0] == 0.0
        stop = (bounds[1] - bounds[0]) * PERIOD
        reset_off = 0.75 * PERIOD
        start_on = (START_CYCLE - 0.5) * PERIOD
        low, high = 0.4 * self.vddd, 0.6 * self.vddd
        pins = [("slot", bit, SLOT_CYCLES >> bit & 1) for bit in range(11, -1, -1)]
        pins += [("gap", bit, GAP_CYCLES >> bit & 1) for bit in range(7, -1, -1)]
        digital = " ".join(f"d{kind}{bit}" for kind, bit, _ in pins)
        # interp writes the solution on a grid of quarter periods, segment boundaries among them
        lines = self.preamble(f"chain transient {name}", top, f"method={method} reltol=1e-3 interp")
        lines.append("* clock with real edges, falling at every whole period")
        if first:
            lines.append(f"vclock clk_s 0 pulse(0 {{vddd}} {PERIOD / 2 - 0.5e-9:.6g} 1n 1n "
                         f"{PERIOD / 2 - 1e-9:.6g} {PERIOD:.8g})")
            lines.append("* reset for the first half cycle, then start for one cycle")
            lines.append(f"vreset_n rst_n 0 pwl(0 0 {reset_off:.6g} 0 {reset_off + 1e-9:.6g} {{vddd}})")
            lines.append(f"vstart start 0 pwl(0 0 {start_on:.6g} 0 {start_on + 1e-9:.6g} {{vddd}} "
                         f"{start_on + PERIOD:.6g} {{vddd}} {start_on + PERIOD + 1e-9:.6g} 0)")
        else:
            # a later segment starts a quarter period before a falling edge, with the clock high
            lines.append(f"vclock clk_s 0 pulse({{vddd}} 0 {PERIOD / 4 - 0.5e-9:.6g} 1n 1n "
                         f"{PERIOD / 2 - 1e-9:.6g} {PERIOD:.8g})")
            lines.append("vreset_n rst_n 0 {vddd}")
            lines.append("vstart start 0 0")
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
            f'.model controller d_cosim simulation="ivlng" sim_args=["{self.folder / "controller"}"]',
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
            # xspice cuts trtol to 1 for its code models; 7 is the analog default (20 stalled the run)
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

    def piece(self, folder, name, initial, start, target, top, held):
        """Run from start towards target periods. Returns how far the run got, with the log up to
        there, the node voltages there, the probes' grid up to there, CPU seconds, time points and
        the runs that stopped."""
        cpu, points, stops = 0.0, 0, 0
        raw = pathlib.Path(folder) / "end.raw"
        for tries, (method, step_ns) in enumerate(STEP_TRIES, start=1):
            # a try after a stop runs only past the edges that stopped the last one, so that the
            # first try's method takes the rest of the segment again
            if tries > 1:
                target = min(target, retry_end(start))
            deck = self.transient_deck(name, initial, (start, target), step_ns, top, method, held)
            if raw.exists():
                raw.unlink()
            try:
                log, seconds = ngspice_run.run(folder, name, deck)
                reached = target
            except ngspice_run.SimulationError as error:
                seconds = error.cpu
                stops += 1
                log_path = pathlib.Path(folder) / f"{name}.log"
                kept = log_path.rename(log_path.with_name(f"{name}.try{tries}.log"))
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
            return reached, log, ic_lines(values, kinds, sample=index), grid, cpu, points, stops
        raise BenchError(f"{name}: ngspice gave up before the first boundary in all {len(STEP_TRIES)} "
                         f"tries; the last is in {kept}")

    def chain_run(self, name, slots, initial, start, end, edges=None, top="spice/pixtherm.sp"):
        """One transient from start to end periods in segments, over the counted slots given (0 to
        9); edges are the controller's rising edges before start, to be replayed. Returns the run
        with its log, edges, mean input of each slot, the probes' grid of each segment, and the time
        points, CPU seconds and stopped runs of all its ngspice runs."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(folder)
        replay = folder / "replay.txt"
        if replay.exists():
            replay.unlink()
        edges = dict(edges or {})
        logs, pieces, probes = [], [], []
        points, cpu, stops = 0, 0.0, 0
        position, ends = start, segment_ends(start, end)
        while position < end:
            target = next_boundary(position, ends)
            held = RESET_OUTPUTS
            if position:
                last = int(round(position - 0.75))
                replay.write_text(replay_text(edges, last))
                held = edges[last][1:]
            index = len(pieces)
            reached, log, initial, grid, seconds, count, failed = self.piece(
                folder, f"{name}{index}", initial, position, target, top, held)
            cpu += seconds
            points += count
            stops += failed
            if "controller: replay mismatch" in log:
                raise BenchError(f"{name}{index}: the controller's replay did not reach the last segment's state")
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    chain = Chain(folder)
    ngspice_run.write_spiceinit(folder)
    chain.compile_controller()

    levels, (phase_one_start, phase_two_start) = chain.dc_levels()
    first, second = list(range(SLOTS)), list(range(SLOTS, 2 * SLOTS))
    # phase 2 starts where the last slot of phase 1 ends; phase 1 runs on to the end of that gap
    split = run_falls([SLOTS - 1])[0] + 0.75
    settled = split + GAP_CYCLES - 1
    held = (0, 1, dem_states()[1][0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        one = pool.submit(chain.chain_run, "phase1", first, phase_one_start, 0.0, settled)
        two = pool.submit(chain.chain_run, "phase2", second, phase_two_start, split,
                          run_falls(second)[-1] + SEGMENT_TAIL, zero_edges(int(split - 0.75), held))
        offset = pool.submit(chain.chain_run, "offset", [0], phase_one_start, 0.0,
                             run_falls([0])[0] + SEGMENT_TAIL, None, chain.offset_top())
        one, two, offset = one.result(), two.result(), offset.result()

    ones = (count_ones(one.edges), count_ones(two.edges))
    if parse_phase_one(one.log) != ones[0] or parse_controller(two.log)[1] != ones[1]:
        raise BenchError("the controller's counts differ from the bits it saw with run high")
    means = one.means + two.means
    for phase in (1, 2):
        inputs = [levels[(phase, slot)][0] - levels[(phase, slot)][1] for slot in range(SLOTS)]
        window = means[(phase - 1) * SLOTS:phase * SLOTS]
        print(f"dc_input_mv_{phase} = {1e3 * sum(inputs) / SLOTS:.4f}")
        print(f"run_input_mv_{phase} = {1e3 * sum(window) / SLOTS:.4f}")
        print(f"predicted_{phase} = {predicted_count(inputs):.3f}")
        print(f"predicted_from_run_{phase} = {predicted_count(window):.3f}")
        print(f"ones_{phase} = {ones[phase - 1]}")
    print(f"code = {ones[0] - ones[1]}")

    # COL less REP at the end of phase 2's first gap, against its DC level
    level = value_at(one.pieces, settled, "v(col)") - value_at(one.pieces, settled, "v(xdut.rep)")
    print(f"gap_settling_mv = {1e3 * (level - levels[(2, 0)][0] + levels[(2, 0)][1]):.4f}")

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

    print(f"tran_points = {one.points + two.points}")
    print(f"tran_cpu_s = {one.cpu + two.cpu:.1f}")
    print(f"offset_tran_cpu_s = {offset.cpu:.1f}")
    # runs that ngspice gave up on, in all three transients; their points and CPU are in the figures above
    print(f"tran_stops = {one.stops + two.stops + offset.stops}")
    for phase in (1, 2):
        inputs = [levels[(phase, slot)][0] - levels[(phase, slot)][1] for slot in range(SLOTS)]
        print(f"count_error = {ones[phase - 1] - predicted_count(inputs):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError, ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
