#!/usr/bin/env python3
"""Model bench: the real-number model on this corner's block simulations, full 16 ms
conversions over seeds, and the temperature noise of one conversion.

The noise in the model is sized from .noise of the front end and of the OTA, so every noise
figure printed here is an estimate. 200 seeds put the standard error of an rms figure at
1/sqrt(2 * 199), 5 %, or 0.007 C at the 0.15 C limit. Each source's share is the rms of its own
input-referred noise summed over the counted cycles, which the model prints with every code;
the quantization's share is the code's rms about a plane over inputs spread across one count of
each phase, without noise. The resolution is the rms of the codes themselves.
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
# seeds run again in Icarus, against Verilator's codes; a full conversion takes Icarus about
# 30 CPU seconds
CROSS_CHECK_SEEDS = 1
# temperature step either side of the corner for its sensitivity
STEP_K = 10.0
SOURCES = ("frontend", "ota", "ktc")


class BenchError(Exception):
    pass


def convert(folder, params, seed=1, simulator="verilator", conversions=1):
    """Conversions of make model_build's build, run in folder."""
    return run_model.run(run_model.built(simulator), simulator, params, seed, SLOT_CYCLES, GAP_CYCLES,
                         conversions, work=folder)


def codes(folder, simulator, params, seeds, workers=2):
    """Each seed's code and each source's share of it (an estimate), one conversion a seed."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda seed: convert(folder, params, seed, simulator), seeds))
    shares = {source: np.array([result.noise_codes[0][source] for result in results]) for source in SOURCES}
    return np.array([result[0][2] for result in results], dtype=float), shares


def rms(values):
    return float(np.std(values, ddof=1))


def quantization_spread(folder, params, count=SEEDS):
    """Rms of the code about a plane, noise off, over inputs spread evenly across one count of
    each phase: phase 1's levels move by (k/count) and phase 2's by (37 k mod count)/count of
    the input that moves a phase count by one, so that the two phases' errors vary apart."""
    step = params["vref"] / (5 * SLOT_CYCLES)
    first = np.arange(count) / count * step
    second = (37 * np.arange(count) % count) / count * step
    def shifted(shifts):
        moved = dict(params)
        for state in range(1, 6):
            moved[f"col_{state}"] = params[f"col_{state}"] + shifts[0]
            moved[f"col_{state + 5}"] = params[f"col_{state + 5}"] + shifts[1]
        return convert(folder, model_params.quiet(moved))[0][2]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(shifted, zip(first, second)))
    plane = np.column_stack([np.ones(count), first, second])
    coefficients, *_ = np.linalg.lstsq(plane, np.array(results, dtype=float), rcond=None)
    return rms(np.array(results) - plane @ coefficients)


def parameters(folder, temperature, with_sides=True):
    """This corner's parameters and, with_sides, the front end's at STEP_K either side, the
    block runs two at a time."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice_run.write_spiceinit(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(model_params.settling, folder, header, netlist, vdd)
        amplifier = pool.submit(model_params.ota, folder, header, netlist, vdd)
        front = pool.submit(model_params.frontend, folder, header, netlist)
        sides = [pool.submit(model_params.frontend, folder, header, netlist, temperature + sign * STEP_K, False,
                             f"_{name}") for sign, name in ((-1, "cold"), (1, "hot"))] if with_sides else []
        params = model_params.constants(temperature)
        for part in (front, amplifier, settled):
            params.update(part.result())
        sides = [side.result() for side in sides]
    run_model.write_params(folder / "model_params.txt", params)
    return params, sides


def one_conversion(folder, temperature):
    params, _ = parameters(folder, temperature, with_sides=False)
    (first, second, code), = convert(folder, params)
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
        side_codes.append(convert(folder, model_params.quiet(moved))[0][2])
    sensitivity = (side_codes[1] - side_codes[0]) / (2 * STEP_K)
    if sensitivity <= 0:
        raise BenchError(f"the code does not rise with temperature ({side_codes})")

    # the OTA's finite gain, offset and unsettled steps against an ideal OTA, noise off
    ideal = dict(model_params.quiet(params), ota_gain=1e12, ota_offset_v=0.0, settle_rise=0.0,
                 settle_fall=0.0)
    ota_shift = convert(folder, model_params.quiet(params))[0][2] - convert(folder, ideal)[0][2]

    # Icarus's slow cross-check beside Verilator's seeds
    seeds = range(1, SEEDS + 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        crossed = pool.submit(codes, folder, "icarus", params, seeds[:CROSS_CHECK_SEEDS], 1)
        everything, shares = codes(folder, "verilator", params, seeds)
        cross, _ = crossed.result()
    if not np.array_equal(cross, everything[:CROSS_CHECK_SEEDS]):
        raise BenchError(f"Icarus gave codes {cross.tolist()} where Verilator gave "
                         f"{everything[:CROSS_CHECK_SEEDS].tolist()}")
    quantization = quantization_spread(folder, params)
    (folder / "codes.txt").write_text("".join(f"{seed} {code:.0f}\n" for seed, code in zip(seeds, everything)))

    print(f"seeds = {SEEDS}")
    print(f"sensitivity_codes_per_k = {sensitivity:.4f}")
    print(f"code_mean = {np.mean(everything):.3f}")
    print(f"code_rms_est = {rms(everything):.4f}")
    print(f"simulators_agree_seeds = {CROSS_CHECK_SEEDS}")
    for source in SOURCES:
        print(f"share_{source}_est_c = {rms(shares[source]) / sensitivity:.4f}")
    print(f"share_quantization_c = {quantization / sensitivity:.4f}")
    print(f"ota_shift_c = {ota_shift / sensitivity:.4f}")
    print(f"resolution_c = {rms(everything) / sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, DataError, model_params.ParameterError, run_model.ModelError,
            ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
