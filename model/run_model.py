#!/usr/bin/env python3
"""Build and run the real-number model of the IP around the controller.

The model reads its parameters from a file of `name value` lines and runs whole conversions in
Icarus Verilog or Verilator. Its noise is sized from .noise densities and is an estimate; every
result says which noise sources were on.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "controller.sv",
    ROOT / "model" / "pixtherm_model.sv",
    ROOT / "model" / "conversion_tb.sv",
]
TOP = "conversion_tb"
SIMULATORS = ("icarus", "verilator")
# where make model_build puts both builds, which the benches run
BUILT = ROOT / "build" / "model"

STATES = range(1, 11)
NOISE_SWITCHES = ("noise_frontend", "noise_ota", "noise_ktc")
KEYS = (
    ["clock_hz", "vref", "cin", "cfb", "cint", "vswing"]
    + [f"col_{state}" for state in STATES]
    + [f"rep_{state}" for state in STATES]
    + [f"rcol_{state}" for state in STATES]
    + [f"rrep_{state}" for state in STATES]
    + ["line_tau_s", "ota_gain", "ota_offset_v", "comparator_offset_v", "settle_rise",
       "settle_fall", "temperature_k", "frontend_white", "frontend_flicker", "ota_white",
       "ota_flicker", "ota_noise_bw_hz"]
    + list(NOISE_SWITCHES)
    + ["vint_start"]
)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
CONVERSION = re.compile(r"conversion (\d+) ones1 (\d+) ones2 (\d+) code (-?\d+)")
NOISE = re.compile(r"noise (\d+) frontend (\S+) ota (\S+) ktc (\S+)")
SOURCES_OF_NOISE = ("frontend", "ota", "ktc")


class ModelError(RuntimeError):
    pass


class Conversions(list):
    """(ones1, ones2, code) of each conversion, with the noise sources that were on."""

    def __init__(self, rows, noise_sources, noise_codes=()):
        super().__init__(rows)
        self.noise_sources = tuple(noise_sources)
        # each conversion's {source: its share of the code}, an estimate
        self.noise_codes = list(noise_codes)

    @property
    def noise_note(self):
        if not self.noise_sources:
            return "noise off"
        return "noise estimated from .noise densities: " + ", ".join(self.noise_sources)


def check_params(params):
    missing = [key for key in KEYS if key not in params]
    unknown = sorted(key for key in params if key not in KEYS)
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    values = {}
    for key in KEYS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not a finite number")
        if key in NOISE_SWITCHES and value not in (0, 1):
            raise ModelError(f"parameter {key} = {value!r} must be 0 or 1")
        values[key] = value
    return values


def write_params(path, params):
    """Write a parameter file for the model, one `name value` a line."""
    values = check_params(params)
    lines = [f"{key} {int(values[key]) if key in NOISE_SWITCHES else repr(float(values[key]))}"
             for key in KEYS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters from a file in the model's format, checked as the model checks them."""
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number}: expected a name and a value")
        name, text = words
        if name in params:
            raise ModelError(f"{path} line {number}: {name} given twice")
        if not NUMBER.fullmatch(text):
            raise ModelError(f"{path} line {number}: {text!r} is not a number")
        params[name] = float(text)
    return check_params(params)


def executable(folder, simulator):
    folder = pathlib.Path(folder).resolve()
    if simulator == "icarus":
        return folder / f"{TOP}.vvp"
    if simulator == "verilator":
        return folder / "verilator" / TOP
    raise ModelError(f"unknown simulator {simulator!r}, expected one of {SIMULATORS}")


def built(simulator):
    """The folder of make model_build's build for simulator; raises if it is not there."""
    folder = BUILT / simulator
    if not executable(folder, simulator).exists():
        raise ModelError(f"no {simulator} build of the model in {folder}; run make model_build")
    return folder


def build(folder, simulator):
    """Compile the model, the controller and the testbench into folder; returns the executable."""
    folder = pathlib.Path(folder).resolve()
    target = executable(folder, simulator)
    folder.mkdir(parents=True, exist_ok=True)
    if target.exists():
        target.unlink()
    sources = [str(source) for source in SOURCES]
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + sources
    else:
        command = ["verilator", "--binary", "--timing", "--top-module", TOP,
                   "-Mdir", str(target.parent), "-o", TOP, "--build-jobs", "2"] + sources
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"{simulator}: {error}") from None
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"{simulator} build failed ({result.returncode}):\n"
                         + tail(result.stdout + result.stderr))
    return target


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def positive_int(name, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < low \
            or (high is not None and value > high):
        raise ModelError(f"{name} = {value!r} outside {low} to {high if high is not None else 'any'}")
    return value


def numbered_lines(text, prefix, pattern, count, what):
    """The matches of pattern on the lines that start with prefix, numbered 1 to count in order."""
    matches = []
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise ModelError(f"unparsed line: {line!r}")
        if int(match.group(1)) != len(matches) + 1:
            raise ModelError(f"{what} {match.group(1)} out of order after {len(matches)}")
        matches.append(match)
    if len(matches) != count:
        raise ModelError(f"{len(matches)} {what}s printed, expected {count}")
    return matches


def parse_conversions(text, conversions):
    rows = []
    for match in numbered_lines(text, "conversion", CONVERSION, conversions, "conversion"):
        number, ones1, ones2, code = (int(group) for group in match.groups())
        if code != ones1 - ones2:
            raise ModelError(f"conversion {number}: code {code} is not {ones1} - {ones2}")
        rows.append((ones1, ones2, code))
    return rows


def parse_noise(text, conversions):
    """Each conversion's noise shares of the code, from the testbench's noise lines."""
    shares = []
    for match in numbered_lines(text, "noise", NOISE, conversions, "noise line"):
        try:
            values = [float(match.group(index)) for index in (2, 3, 4)]
        except ValueError:
            raise ModelError(f"unparsed line: {match.group(0)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"noise line {match.group(1)} is not finite")
        shares.append(dict(zip(SOURCES_OF_NOISE, values)))
    return shares


def run(folder, simulator, params, seed, slot_cycles, gap_cycles, conversions, work=None, bits=None):
    """Run conversions back to back; returns Conversions of (ones1, ones2, code).

    params is a dict of every key or the path of a parameter file. The executable must have
    been built into folder by build(). The run and its parameter file are in work, by default
    folder. With bits, the first conversion's bitstream is written there, one bit a cycle.
    """
    folder = pathlib.Path(folder).resolve()
    work = pathlib.Path(work).resolve() if work is not None else folder
    target = executable(folder, simulator)
    if not target.exists():
        raise ModelError(f"{target} not built; call build() first")
    positive_int("seed", seed, 0, 2**31 - 1)
    positive_int("slot_cycles", slot_cycles, 1, 4095)
    positive_int("gap_cycles", gap_cycles, 0, 255)
    positive_int("conversions", conversions, 1)

    # a file is left to the model's own checks, and read here only once the model took it
    written = None
    if isinstance(params, dict):
        handle, written = tempfile.mkstemp(prefix="params_", suffix=".txt", dir=work)
        os.close(handle)
        write_params(written, params)
        path = pathlib.Path(written)
    else:
        path = pathlib.Path(params).resolve()

    arguments = [f"+params={path}", f"+seed={seed}", f"+slot_cycles={slot_cycles}",
                 f"+gap_cycles={gap_cycles}", f"+conversions={conversions}"]
    if bits is not None:
        arguments.append(f"+bits={pathlib.Path(bits).resolve()}")
    command = (["vvp", "-n", str(target)] if simulator == "icarus" else [str(target)]) + arguments
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    finally:
        if written:
            os.unlink(written)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelError(f"{simulator} run failed ({result.returncode}):\n" + tail(output))
    if re.search(r"(?im)^\S*\s*(fatal|error)", output):
        raise ModelError(f"{simulator} run reported an error:\n" + tail(output))
    rows = parse_conversions(result.stdout, conversions)
    noise_codes = parse_noise(result.stdout, conversions)
    values = check_params(params) if isinstance(params, dict) else read_params(path)
    sources = [name[len("noise_"):] for name in NOISE_SWITCHES if values[name] == 1]
    return Conversions(rows, sources, noise_codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="?", help="parameter file")
    parser.add_argument("--build-only", action="store_true",
                        help="build both simulators' models into the folder and run nothing")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--slot-cycles", type=int, default=3200)
    parser.add_argument("--gap-cycles", type=int, default=64)
    parser.add_argument("--conversions", type=int, default=1)
    arguments = parser.parse_args(argv)

    if arguments.build_only:
        try:
            for simulator in SIMULATORS:
                build(pathlib.Path(arguments.folder) / simulator, simulator)
        except ModelError as error:
            print(f"run_model: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.params is None:
        parser.error("a parameter file is needed unless --build-only is given")

    folder = pathlib.Path(arguments.folder) / arguments.simulator
    try:
        build(folder, arguments.simulator)
        results = run(folder, arguments.simulator, arguments.params, arguments.seed,
                      arguments.slot_cycles, arguments.gap_cycles, arguments.conversions)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    print(f"# model, {results.noise_note}, seed {arguments.seed}")
    for number, (ones1, ones2, code) in enumerate(results, 1):
        print(f"conversion {number} ones1 {ones1} ones2 {ones2} code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
