#!/usr/bin/env python3
"""Trim from noisy conversions: the real-number model on this corner's block simulations,
trimmed at 0 and 65 C from single conversions and from the mean of 16, over 200 seeds.

The trimmed error at -20, 30 and 85 C is taken on the noise-free code there, so the spread
printed is the share that the trim points' noise adds (design review R5). The noise is sized
from .noise at the corner's own temperature for all five temperatures, so every figure here is
an estimate.
"""

import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import model_params  # noqa: E402
import ngspice_run  # noqa: E402
import run_model  # noqa: E402
import trim  # noqa: E402
from run_resolution import BenchError, convert, parameters  # noqa: E402
from wrdata import DataError  # noqa: E402

SEEDS = 200
AVERAGED = 16
TEMPERATURES = (-20.0, 30.0, 85.0)


def at_temperature(folder, params, temperature):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    moved = dict(params, temperature_k=temperature + 273.15)
    moved.update(model_params.frontend(folder, header, netlist, temperature, False, f"_{temperature:g}"))
    return moved


def mean_code(folder, params, seed, conversions):
    results = convert(folder, params, seed, conversions=conversions)
    return float(np.mean([code for _, _, code in results]))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    params, _ = parameters(folder, with_sides=False)
    low = at_temperature(folder, params, trim.TRIM_LOW_C)
    high = at_temperature(folder, params, trim.TRIM_HIGH_C)
    exact = {temperature: mean_code(folder, model_params.quiet(at_temperature(folder, params, temperature)),
                                    1, 1)
             for temperature in TEMPERATURES}

    def trim_points(job):
        # distinct seeds for the two trim points and the two kinds of trim
        seed, count = job
        return (mean_code(folder, low, 4 * seed + (0 if count == 1 else 2), count),
                mean_code(folder, high, 4 * seed + (1 if count == 1 else 3), count))

    jobs = [(seed, count) for seed in range(1, SEEDS + 1) for count in (1, AVERAGED)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(trim_points, jobs))

    errors = {(count, temperature): [] for count in (1, AVERAGED) for temperature in TEMPERATURES}
    for (seed, count), (code_low, code_high) in zip(jobs, points):
        for temperature in TEMPERATURES:
            errors[(count, temperature)].append(
                trim.trimmed_error(exact[temperature], temperature, code_low, code_high))

    print(f"seeds = {SEEDS}")
    for (count, temperature), values in errors.items():
        values = np.array(values)
        name = "single" if count == 1 else f"mean{count}"
        print(f"trim_{name}_mean_c_{temperature:g} = {np.mean(values):.4f}")
        print(f"trim_{name}_3sigma_est_c_{temperature:g} = {3 * np.std(values, ddof=1):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError, model_params.ParameterError, run_model.ModelError,
            ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"trim_noise: {error}", file=sys.stderr)
        sys.exit(1)
