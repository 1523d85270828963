#!/usr/bin/env python3
"""Model bench: the real-number model on this corner's block simulations, full 16 ms
conversions over seeds, and the temperature noise of one conversion.

The noise in the model is sized from .noise of the front end and of the OTA, so every noise
figure printed here is an estimate. 1,000 seeds put the standard error of an rms figure at
1/sqrt(2 * 999), 2.2 %, or 0.0027 C at 0.12 C. Each source's share is the rms of its own
input-referred noise summed over the counted cycles, which the model prints with every code;
the quantization's share is the code's rms about a plane over inputs spread across one count of
each phase, without noise. The resolution is the rms of the codes themselves, in kelvin through
the slope of a straight line fitted to the noise-free codes at five temperatures about the
corner's, each with the front end's levels at that temperature.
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
SEEDS = 1000
# inputs spread over one count for the quantization's share, without noise
QUANTIZATION_POINTS = 200
# seeds run again in Icarus, against Verilator's codes; a full conversion takes Icarus about
# 30 CPU seconds
CROSS_CHECK_SEEDS = 1
# temperatures about the corner's for its sensitivity
OFFSETS_K = (-10.0, -5.0, 5.0, 10.0)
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


def quantization_spread(folder, params, count=QUANTIZATION_POINTS):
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


def fitted_slope(temperatures, codes, least=5):
    """Codes a kelvin of the least-squares line through (temperature, code), from at least
    least points at distinct temperatures."""
    temperatures, codes = np.asarray(temperatures, dtype=float), np.asarray(codes, dtype=float)
    if temperatures.shape != codes.shape or temperatures.ndim != 1:
        raise BenchError("the temperatures and the codes do not pair up")
    if np.unique(temperatures).size < least:
        raise BenchError(f"the sensitivity needs {least} temperatures, not {np.unique(temperatures).size}")
    if not np.all(np.isfinite(codes)):
        raise BenchError("a code for the sensitivity is not finite")
    slope = float(np.polyfit(temperatures, codes, 1)[0])
    if slope <= 0:
        raise BenchError(f"the code does not rise with temperature ({codes.tolist()})")
    return slope


def parameters(folder, with_sides=True):
    """This corner's parameters and, with_sides, the front end's at OFFSETS_K about it."""
    params, sides = model_params.corner_params(folder, OFFSETS_K if with_sides else ())
    run_model.write_params(folder / "model_params.txt", params)
    return params, sides


def one_conversion(folder):
    params, _ = parameters(folder, with_sides=False)
    (first, second, code), = convert(folder, params)
    print(f"ones1 = {first}")
    print(f"ones2 = {second}")
    print(f"code = {code}")


def main(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if arguments == ["--one"]:
        one_conversion(folder)
        return 0
    if arguments:
        raise BenchError("usage: run_resolution.py [--one]")
    params, sides = parameters(folder)

    # sensitivity of this corner's conversion, noise off
    quiet_code = convert(folder, model_params.quiet(params))[0][2]
    side_codes = []
    for offset, side in zip(OFFSETS_K, sides):
        moved = dict(params, temperature_k=params["temperature_k"] + offset)
        moved.update(side)
        side_codes.append(convert(folder, model_params.quiet(moved))[0][2])
    sensitivity = fitted_slope([0.0, *OFFSETS_K], [quiet_code, *side_codes])

    # the OTA's finite gain, offset and unsettled steps against an ideal OTA, noise off
    ideal = dict(model_params.quiet(params), ota_gain=1e12, ota_offset_v=0.0, settle_rise=0.0,
                 settle_fall=0.0)
    ota_shift = quiet_code - convert(folder, ideal)[0][2]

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
    print(f"sensitivity_points = {1 + len(OFFSETS_K)}")
    print(f"code_mean = {np.mean(everything):.3f}")
    print(f"code_rms_est = {rms(everything):.4f}")
    print(f"simulators_agree_seeds = {CROSS_CHECK_SEEDS}")
    for source in SOURCES:
        print(f"share_{source}_est_c = {rms(shares[source]) / sensitivity:.4f}")
    print(f"share_quantization_c = {quantization / sensitivity:.4f}")
    print(f"ota_shift_c = {ota_shift / sensitivity:.4f}")
    # the integrator's own settled fractions, for the timing bench's residual_pct on the whole top
    print(f"settle_rise_pct = {100 * params['settle_rise']:.4f}")
    print(f"settle_fall_pct = {100 * params['settle_fall']:.4f}")
    print(f"resolution_c = {rms(everything) / sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, DataError, model_params.ParameterError, run_model.ModelError,
            ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
