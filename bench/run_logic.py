#!/usr/bin/env python3
"""Logic bench: the controller's self-checking testbench around the real-number model in
Verilator, and its reset test in Icarus.

The model runs with ideal parameters and its noise off, on levels written here, so that the
testbench can predict each phase's ones-count from the same file. Each testbench run prints one
line a case and its failed checks; this script prints those lines, the total of failed checks as
failures and the reset test's unknown output bits as reset_unknowns. It exits non-zero, and
prints neither figure, where a build or a run fails or an expected line is missing.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "controller.sv"
TESTBENCH = ROOT / "bench" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "bench" / "reset_tb.sv"
MODEL = ROOT / "model" / "pixtherm_model.sv"
SEED = 1
VSWING = 0.2

IDEAL = {
    "clock_hz": 2.048e6,
    "vref": 0.3,
    "cin": 50e-15,
    "cfb": 25e-15,
    "cint": 100e-15,
    "vswing": VSWING,
    # line resistances and time constant small but positive, so that no term of the model divides by zero
    **{f"rcol_{state}": 1.0 for state in range(1, 11)},
    **{f"rrep_{state}": 1.0 for state in range(1, 11)},
    "line_tau_s": 1e-12,
    "ota_gain": 1e9,
    "ota_offset_v": 0.0,
    "comparator_offset_v": 0.0,
    "settle_rise": 0.0,
    "settle_fall": 0.0,
    "temperature_k": 300.15,
    "frontend_white": 0.0,
    "frontend_flicker": 0.0,
    "ota_white": 0.0,
    "ota_flicker": 0.0,
    "ota_noise_bw_hz": 10e6,
    "noise_frontend": 0,
    "noise_ota": 0,
    "noise_ktc": 0,
}

# replica level of each DEM state (V) and the column less the replica (mV); states 1 to 5 are
# phase 1, 6 to 10 phase 2
REPLICA = (1.46213, 1.46208, 1.46221, 1.46199, 1.46215, 1.46186, 1.46192, 1.46177, 1.46201, 1.46189)
LEVELS = {
    "levels_a": (4.1, 6.3, 2.2, 5.0, 3.7, -31.5, -32.8, -30.9, -33.6, -32.2),
    "levels_b": (-97.0, -92.5, -101.3, -95.8, -99.1, 121.4, 118.0, 124.9, 119.6, 122.7),
    "levels_rail": (18.5, 14.9, 21.2, 16.7, 19.8, -17.2, -19.6, -15.3, -18.8, -16.1),
}

# testbench runs: parameter file, cases and the integrator's start (V from its reset level)
RUNS = (
    ("levels_a", ("1", "3", "4", "5"), 0.0),
    ("levels_b", ("1",), 0.0),
    ("levels_rail", ("2",), VSWING),
)

CASE_LINE = re.compile(r"^case (\S+) (pass|fail) \((\d+) failed checks\): (.*)$")
FAILURES_LINE = re.compile(r"^failures = (\d+)$")
UNKNOWNS_LINE = re.compile(r"^reset_unknowns = (\d+)$")


class BenchError(Exception):
    pass


def parameter_text(levels, vint_start):
    lines = ["# ideal parameters, noise off"]
    lines += [f"{name} {value:.9g}" for name, value in IDEAL.items()]
    for state, (replica, difference) in enumerate(zip(REPLICA, levels), start=1):
        lines.append(f"col_{state} {replica + difference * 1e-3:.9g}")
        lines.append(f"rep_{state} {replica:.9g}")
    lines.append(f"vint_start {vint_start:.9g}")
    return "\n".join(lines) + "\n"


def parse_testbench(text, cases):
    """Case lines and failed-check lines of one testbench run, and its total of failed checks.
    Every case must report exactly once, and the total must hold the cases' failures."""
    lines = text.splitlines()
    reported = {}
    kept = []
    totals = []
    for line in lines:
        match = CASE_LINE.match(line)
        if match:
            case, verdict, count = match.group(1), match.group(2), int(match.group(3))
            if case in reported:
                raise BenchError(f"case {case} reported twice")
            if (verdict == "pass") != (count == 0):
                raise BenchError(f"case {case} says {verdict} with {count} failed checks")
            reported[case] = count
            kept.append(line)
        elif line.startswith("case "):
            raise BenchError(f"unreadable case line: {line}")
        elif line.startswith("  check failed"):
            kept.append(line)
        elif line.startswith("failures"):
            match = FAILURES_LINE.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line}")
            totals.append(int(match.group(1)))
    missing = [case for case in cases if case not in reported]
    if missing:
        raise BenchError(f"no line for case {', '.join(missing)}")
    extra = [case for case in reported if case not in cases]
    if extra:
        raise BenchError(f"unexpected case {', '.join(extra)}")
    if len(totals) != 1:
        raise BenchError(f"{len(totals)} failures lines, expected one")
    if totals[0] < sum(reported.values()):
        raise BenchError(f"failures = {totals[0]} is less than the cases' {sum(reported.values())}")
    return totals[0], kept


def parse_reset(text):
    counts = []
    for line in text.splitlines():
        if line.startswith("reset_unknowns"):
            match = UNKNOWNS_LINE.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} reset_unknowns lines, expected one")
    return counts[0]


def execute(command, log, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{pathlib.Path(str(command[0])).name} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def build_testbench(work, model):
    if not model.is_file():
        raise BenchError(f"no model at {model}")
    execute(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "logic_tb",
             "--Mdir", work / "verilator", "-o", "logic_tb", "--build-jobs", "1",
             TESTBENCH, CONTROLLER, model], work / "verilator.log", work)
    return work / "verilator" / "logic_tb"


def run_testbench(work, binary, runs=RUNS, plusargs=()):
    total = 0
    lines = []
    for name, cases, vint_start in runs:
        (work / f"{name}.txt").write_text(parameter_text(LEVELS[name], vint_start))
        output = execute([binary, f"+params={name}.txt", f"+seed={SEED}", f"+cases={','.join(cases)}", *plusargs],
                         work / f"{name}.log", work)
        failures, kept = parse_testbench(output, cases)
        total += failures
        lines += [f"{name}: {line}" for line in kept]
    return total, lines


def run_reset_test(work, controller=CONTROLLER):
    binary = work / "reset_tb.vvp"
    execute(["iverilog", "-g2012", "-o", binary, RESET_TESTBENCH, controller], work / "iverilog.log", work)
    return parse_reset(execute(["vvp", "-n", binary], work / "reset_tb.log", work))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="real-number model source")
    parser.add_argument("--work", type=pathlib.Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)

    work = args.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        binary = build_testbench(work, args.model.resolve())
        failures, lines = run_testbench(work, binary)
        unknowns = run_reset_test(work)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
