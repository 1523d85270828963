#!/usr/bin/env python3
"""Model bench: the real-number model on this corner's block simulations, full 16 ms
conversions over seeds, and the temperature noise of one conversion.

The noise in the model is sized from .noise of the front end and of the OTA, so every noise
figure printed here is an estimate. 200 seeds put the standard error of an rms figure at
1/sqrt(2 * 199), 5 %, or 0.007 C at the 0.15 C limit.
"""

import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import model_params  # noqa: E402
import ngspice_run  # noqa: E402
import run_model  # noqa: E402
from wrdata import DataError  # noqa: E402

SLOT_CYCLES = 3200
GAP_CYCLES = 64
SEEDS = 200
# seeds run again in Icarus, against Verilator's codes
CROSS_CHECK_SEEDS = 2
# temperature step either side of the corner for its sensitivity
STEP_K = 5.0
SOURCES = ("frontend", "ota", "ktc")


class BenchError(Exception):
    pass


def quiet(params):
    return dict(params, noise_frontend=0, noise_ota=0, noise_ktc=0)


def alone(params, source):
    return dict(quiet(params), **{f"noise_{source}": 1})


def codes(folder, simulator, params, seeds):
    return np.array([run_model.run(folder, simulator, params, seed, SLOT_CYCLES, GAP_CYCLES, 1)[0][2]
                     for seed in seeds], dtype=float)


def rms(values):
    return float(np.std(values, ddof=1))


def quantization_spread(folder, params, count=SEEDS):
    """Rms of the code about a straight line, noise off, over inputs spread evenly across one
    code: phase 1's levels move by up to one code's worth of input."""
    step = params["vref"] / (5 * SLOT_CYCLES)
    shifts = np.arange(count) / count * step
    results = []
    for shift in shifts:
        moved = dict(params)
        for state in range(1, 6):
            moved[f"col_{state}"] = params[f"col_{state}"] + shift
        results.append(run_model.run(folder, "verilator", quiet(moved), 1, SLOT_CYCLES, GAP_CYCLES, 1)[0][2])
    slope, intercept = np.polyfit(shifts, results, 1)
    return rms(np.array(results) - (slope * shifts + intercept))


def parameters(folder, temperature, with_sides=True):
    """This corner's parameters and, with_sides, the front end's at STEP_K either side; the
    long timing transient runs beside the short block runs and the model's builds."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice_run.write_spiceinit(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(model_params.settling, folder)
        params = model_params.constants(temperature)
        params.update(model_params.frontend(folder, header, netlist))
        params.update(model_params.ota(folder, header, netlist, float(os.environ["SIGNOFF_VDD"])))
        sides = [model_params.frontend(folder, header, netlist, temperature + sign * STEP_K, False, f"_{name}")
                 for sign, name in ((-1, "cold"), (1, "hot"))] if with_sides else []
        for simulator in ("verilator", "icarus"):
            run_model.build(folder, simulator)
        params.update(settled.result())
    run_model.write_params(folder / "model_params.txt", params)
    return params, sides


def one_conversion(folder, temperature):
    params, _ = parameters(folder, temperature, with_sides=False)
    (first, second, code), = run_model.run(folder, "verilator", params, 1, SLOT_CYCLES, GAP_CYCLES, 1)
    print(f"ones1 = {first}")
    print(f"ones2 = {second}")
    print(f"code = {code}")


def main(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if arguments == ["--one"]:
        one_conversion(folder, temperature)
        return 0
    if arguments:
        raise BenchError("usage: run_resolution.py [--one]")
    params, sides = parameters(folder, temperature)

    # sensitivity of this corner's conversion, noise off
    side_codes = []
    for side in sides:
        moved = dict(params)
        moved.update(side)
        side_codes.append(run_model.run(folder, "verilator", quiet(moved), 1, SLOT_CYCLES, GAP_CYCLES, 1)[0][2])
    sensitivity = (side_codes[1] - side_codes[0]) / (2 * STEP_K)
    if sensitivity <= 0:
        raise BenchError(f"the code does not rise with temperature ({side_codes})")

    seeds = range(1, SEEDS + 1)
    everything = codes(folder, "verilator", params, seeds)
    cross = codes(folder, "icarus", params, seeds[:CROSS_CHECK_SEEDS])
    if not np.array_equal(cross, everything[:CROSS_CHECK_SEEDS]):
        raise BenchError(f"Icarus gave codes {cross.tolist()} where Verilator gave "
                         f"{everything[:CROSS_CHECK_SEEDS].tolist()}")
    shares = {source: rms(codes(folder, "verilator", alone(params, source), seeds)) for source in SOURCES}
    quantization = quantization_spread(folder, params)
    (folder / "codes.txt").write_text("".join(f"{seed} {code:.0f}\n" for seed, code in zip(seeds, everything)))

    print(f"seeds = {SEEDS}")
    print(f"sensitivity_codes_per_k = {sensitivity:.4f}")
    print(f"code_mean = {np.mean(everything):.3f}")
    print(f"code_rms_est = {rms(everything):.4f}")
    print(f"simulators_agree_seeds = {CROSS_CHECK_SEEDS}")
    for source in SOURCES:
        print(f"share_{source}_est_c = {shares[source] / sensitivity:.4f}")
    print(f"share_quantization_c = {quantization / sensitivity:.4f}")
    print(f"resolution_c = {rms(everything) / sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, DataError, model_params.ParameterError, run_model.ModelError,
            ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
