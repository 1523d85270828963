#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from orfs import ROOT, FlowError, existing, run_openroad, settings  # noqa: E402

SLOT_CYCLES = 32
GAP_CYCLES = 16
SLOTS = 10
PERIOD_PS = 488281.25

# a full conversion: 3200 counted cycles a slot after a 64-cycle gap
CONVERSION_SLOT_CYCLES = 3200
CONVERSION_GAP_CYCLES = 64


@dataclass
class Window:
    name: str
    begin: int
    end: int

    @property
    def duration(self):
        return self.end - self.begin


@dataclass
class Power:
    slot_uw: float
    gap_uw: float
    controller_uw: float
    ones1: int
    ones2: int
    code: int


def ideal_bits(density, cycles):
    """Bits of an ideal first-order delta-sigma modulator whose input sets the ones density."""
    if not 0.0 <= density <= 1.0:
        raise ValueError(f"density {density} lies outside 0 to 1")
    state = 0.0
    bits = []
    for _ in range(cycles):
        state += density
        bit = 1 if state >= 0.5 else 0
        bits.append(bit)
        state -= bit
    return bits


def read_bits(path):
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if text not in ("0", "1"):
            raise FlowError(f"{path}:{number}: a bit is 0 or 1, not {line!r}")
        bits.append(int(text))
    if not bits:
        raise FlowError(f"{path} holds no bits")
    return bits


def parse_summary(text):
    """Slot and gap windows of the conversion, in ps, from the bench's summary."""
    begin = end = counted = expected = result = None
    slots = []
    for line in text.splitlines():
        fields = line.split()
        try:
            numbers = [int(field) for field in fields[1:]]
        except ValueError:
            raise FlowError(f"unparsed summary line: {line!r}") from None
        key = fields[0] if fields else ""
        if key == "begin" and len(numbers) == 1:
            begin = numbers[0]
        elif key == "end" and len(numbers) == 1:
            end = numbers[0]
        elif key == "slot" and len(numbers) == 2:
            slots.append(tuple(numbers))
        elif key == "counted" and len(numbers) == 1:
            counted = numbers[0]
        elif key == "expected" and len(numbers) == 2:
            expected = numbers
        elif key == "result" and len(numbers) == 3:
            result = numbers
        else:
            raise FlowError(f"unparsed summary line: {line!r}")
    if None in (begin, end, counted, expected, result):
        raise FlowError("the bench's summary is incomplete")

    ones1, ones2, code = result
    if counted != SLOTS * SLOT_CYCLES:
        raise FlowError(f"the conversion counted {counted} cycles, not {SLOTS * SLOT_CYCLES}")
    if [ones1, ones2] != expected:
        raise FlowError(f"the routed controller counted {ones1} and {ones2} ones, the bench "
                        f"{expected[0]} and {expected[1]}")
    if code != ones1 - ones2:
        raise FlowError(f"code {code} is not {ones1} - {ones2}")
    if len(slots) != SLOTS:
        raise FlowError(f"the summary holds {len(slots)} slots, not {SLOTS}")

    windows = []
    time = begin
    for index, (slot_begin, slot_end) in enumerate(slots):
        if not time < slot_begin < slot_end <= end:
            raise FlowError(f"slot {index} ({slot_begin} to {slot_end} ps) lies out of order")
        if abs((slot_end - slot_begin) - SLOT_CYCLES * PERIOD_PS) > SLOT_CYCLES:
            raise FlowError(f"slot {index} lasts {slot_end - slot_begin} ps, not {SLOT_CYCLES} "
                            "periods")
        windows.append(Window(f"gap_{index}", time, slot_begin))
        windows.append(Window(f"slot_{index}", slot_begin, slot_end))
        time = slot_end
    if end > time:
        windows.append(Window("gap_finish", time, end))
    return windows, (ones1, ones2, code)


def read_vcd(text):
    """The header and the value changes of a VCD, each as (time, identifier, line)."""
    header, separator, body = text.partition("$enddefinitions $end")
    if not separator:
        raise FlowError("the VCD has no $enddefinitions")
    header += separator
    changes = []
    time = None
    comment = False
    for line in body.splitlines():
        line = line.strip()
        if comment or line.startswith("$comment"):
            comment = not line.endswith("$end")
            continue
        if not line or line in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            continue
        if line.startswith("#"):
            time = int(line[1:])
            continue
        if line[0] in "01xzXZ":
            identifier = line[1:]
        elif line[0] in "bB" and " " in line:
            identifier = line.split(" ", 1)[1]
        else:
            raise FlowError(f"unparsed VCD line: {line!r}")
        if time is None:
            raise FlowError("a VCD value comes before the first time")
        changes.append((time, identifier, line))
    return header, changes


def split_vcd(header, changes, windows):
    """One VCD a window: every value as the window opens, then the window's own changes.

    The values are dumped 1 ps before the window opens, so that changes at its first
    instant count as its transitions."""
    texts = {}
    values = {}
    position = 0
    for window in windows:
        while position < len(changes) and changes[position][0] < window.begin:
            time, identifier, line = changes[position]
            values[identifier] = line
            position += 1
        lines = [header, f"#{window.begin - 1}", "$dumpvars", *values.values(), "$end"]
        time = None
        index = position
        while index < len(changes) and changes[index][0] < window.end:
            if changes[index][0] != time:
                time = changes[index][0]
                lines.append(f"#{time}")
            lines.append(changes[index][2])
            index += 1
        lines.append(f"#{window.end}")
        texts[window.name] = "\n".join(lines) + "\n"
    return texts


def parse_power(text, names):
    powers = {}
    unannotated = None
    for line in text.splitlines():
        match = re.match(r"\s*unannotated\s+(\d+)\s*$", line)
        if match:
            unannotated = int(match.group(1))
        if line.startswith("flow_power "):
            fields = line.split()
            if len(fields) != 6:
                raise FlowError(f"unparsed power line: {line!r}")
            if unannotated is None:
                raise FlowError(f"{fields[1]}: no activity annotation was reported")
            if unannotated:
                raise FlowError(f"{fields[1]}: {unannotated} pins have no activity")
            unannotated = None
            try:
                total = float(fields[2])
            except ValueError:
                raise FlowError(f"unparsed power line: {line!r}") from None
            if not math.isfinite(total) or total <= 0.0:
                raise FlowError(f"{fields[1]}: power {fields[2]} W")
            powers[fields[1]] = total
    missing = [name for name in names if name not in powers]
    if missing:
        raise FlowError("no power for " + ", ".join(missing))
    return powers


def average_uw(windows, powers, kind):
    """Power of one kind of window, weighted by each window's duration."""
    chosen = [window for window in windows if window.name.startswith(kind)]
    if not chosen:
        raise FlowError(f"no {kind} window")
    energy = sum(powers[window.name] * window.duration for window in chosen)
    return energy / sum(window.duration for window in chosen) * 1e6


def conversion_uw(slot_uw, gap_uw):
    return ((CONVERSION_SLOT_CYCLES * slot_uw + CONVERSION_GAP_CYCLES * gap_uw)
            / (CONVERSION_SLOT_CYCLES + CONVERSION_GAP_CYCLES))


def run(command, what, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    (Path(cwd) / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{what} stopped with exit {result.returncode}: "
                        f"{(result.stdout + result.stderr).strip()[-500:]}")


def measure(flow_dir, bits_file, work_dir):
    values = settings(flow_dir)
    results = Path(values["RESULTS_DIR"][0])
    netlist = existing(results / "6_final.v", "the routed netlist")
    odb = existing(results / "6_final.odb", "the finished database")
    bits = read_bits(bits_file)
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("window_*.vcd"):
        stale.unlink()

    # gate level, cells modelled from the typical Liberty's functions
    (work / "bits.mem").write_text("".join(f"{bit}\n" for bit in bits))
    libraries = values["TYP_LIB_FILES"]
    reads = "; ".join(f"read_liberty -ignore_miss_func {library}" for library in libraries)
    run(["yosys", "-q", "-p", f"{reads}; write_verilog -noattr cells.v"], "yosys", work)
    run(["iverilog", "-g2012", "-o", "power_bench.vvp", str(ROOT / "flow" / "power_bench.sv"),
         str(netlist), "cells.v"], "iverilog", work)
    for stale in ("controller.vcd", "summary.txt"):
        (work / stale).unlink(missing_ok=True)
    run(["vvp", "-n", "power_bench.vvp", "+bits=bits.mem", f"+bit_count={len(bits)}",
         "+vcd=controller.vcd", "+summary=summary.txt"], "vvp", work)

    windows, (ones1, ones2, code) = parse_summary(existing(work / "summary.txt",
                                                           "the bench's summary").read_text())
    header, changes = read_vcd(existing(work / "controller.vcd", "the VCD").read_text())
    listing = []
    for name, text in split_vcd(header, changes, windows).items():
        path = work / f"window_{name}.vcd"
        path.write_text(text)
        listing.append(f"{name} {path}\n")
    (work / "windows.txt").write_text("".join(listing))

    environment = {
        "FLOW_LIBERTY": " ".join(libraries),
        "FLOW_ODB": str(odb),
        "FLOW_SDC": str(ROOT / "flow" / "controller.sdc"),
        "FLOW_RCX_RULES": values["RCX_RULES"][0],
        "FLOW_SPEF": str(work / "controller_typ.spef"),
        "FLOW_WINDOWS": str(work / "windows.txt"),
    }
    text = run_openroad(ROOT / "flow" / "power.tcl", environment, work / "power.log")
    powers = parse_power(text, [window.name for window in windows])
    slot_uw = average_uw(windows, powers, "slot")
    gap_uw = average_uw(windows, powers, "gap")
    return Power(slot_uw, gap_uw, conversion_uw(slot_uw, gap_uw), ones1, ones2, code)


def controller_power_uw(flow_dir, bits_file, work_dir):
    return measure(flow_dir, bits_file, work_dir).controller_uw


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the routed controller's power over a conversion at typical")
    parser.add_argument("flow_dir", help="the flow's work folder, such as build/flow")
    parser.add_argument("bits_file", help="the comparator's bits, one a clock cycle")
    parser.add_argument("work_dir")
    parser.add_argument("--write-ideal", type=float, metavar="DENSITY",
                        help="first write bits_file from an ideal modulator of this ones density")
    args = parser.parse_args(argv)
    try:
        if args.write_ideal is not None:
            cycles = SLOTS * (SLOT_CYCLES + GAP_CYCLES) + 1
            Path(args.bits_file).parent.mkdir(parents=True, exist_ok=True)
            Path(args.bits_file).write_text(
                "".join(f"{bit}\n" for bit in ideal_bits(args.write_ideal, cycles)))
        power = measure(args.flow_dir, args.bits_file, args.work_dir)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow power: {error}", file=sys.stderr)
        return 1
    print(f"ones1 = {power.ones1}")
    print(f"ones2 = {power.ones2}")
    print(f"slot_uw = {power.slot_uw:.3f}")
    print(f"gap_uw = {power.gap_uw:.3f}")
    print(f"controller_uw = {power.controller_uw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
