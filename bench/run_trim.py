#!/usr/bin/env python3
"""Trim bench: the front end at DC in every DEM state, codes through the real-number model's
quantizer, a two-point trim at 0 and 65 C, and the trimmed error at the row's temperature.

The model runs with the DC levels as its inputs and an ideal integrator, comparator and
reference, without noise. The switched input capacitor's load, which the chain and the model
carry, is a gain that stays constant over temperature because the unit current is PTAT, so the
trim removes it; the OTA's gain and settling have shares of their own in the error budget."""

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
import trim  # noqa: E402
from wrdata import DataError, column, read_table  # noqa: E402

SLOT_CYCLES = 3200
GAP_CYCLES = 64
STATES = range(1, 6)


TRIM_POINTS_FILE = "trim_points.txt"


def deck(header, netlist, temperature):
    """The front end at DC in every DEM state at the trim points and at temperature. The trim
    points are one sweep with the temperature inside the state, so that each change of state,
    which flips the steering's latches, is made once; a third temperature is a sweep of the
    states of its own, each state from the last one's operating point."""
    lines = ["front end at dc for the trim",
             f".include {header}", f".include {netlist}",
             *model_params.board_includes(),
             ".options method=gear reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"dc temp {trim.TRIM_LOW_C:g} {trim.TRIM_HIGH_C:g} {trim.TRIM_HIGH_C - trim.TRIM_LOW_C:g} "
             f"vstate 0 {2 * len(STATES) - 1} 1",
             f"wrdata {TRIM_POINTS_FILE} v(col) v(rep)"]
    if temperature not in (trim.TRIM_LOW_C, trim.TRIM_HIGH_C):
        lines += [f"option temp={temperature:g}", f"dc vstate 0 {2 * len(STATES) - 1} 1",
                  f"wrdata {sweep_file(temperature)} v(col) v(rep)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(temperature):
    return f"trim_{temperature:g}.txt"


def levels(folder, temperature):
    """V(col) - V(rep) of the ten DEM states at one temperature, from the trim points' sweep or
    the temperature's own."""
    if temperature in (trim.TRIM_LOW_C, trim.TRIM_HIGH_C):
        path = os.path.join(folder, TRIM_POINTS_FILE)
        table = read_table(path)
        points = (trim.TRIM_LOW_C, trim.TRIM_HIGH_C)
        swept = column(table, "temp-sweep", path)
        if not np.allclose(swept, np.tile(points, 2 * len(STATES))):
            raise DataError(f"{path}: the temperatures swept are {swept.tolist()}, not {points} in each state")
        rows = slice(points.index(temperature), None, 2)
    else:
        path = os.path.join(folder, sweep_file(temperature))
        table = read_table(path)
        states = column(table, "v-sweep", path)
        if not np.array_equal(states, np.arange(2 * len(STATES))):
            raise DataError(f"{path}: the states swept are {states.tolist()}, not 0 to {2 * len(STATES) - 1}")
        rows = slice(None)
    return list(column(table, "v(col)", path)[rows] - column(table, "v(rep)", path)[rows])


def quantizer_params(inputs):
    """The model with each state's input on COL against a REP at zero, no load, an ideal OTA and
    comparator and no noise: only its quantizer acts."""
    params = model_params.constants(27.0)
    params.update(noise_frontend=0, noise_ota=0, noise_ktc=0, ota_gain=1e12, ota_offset_v=0.0,
                  settle_rise=0.0, settle_fall=0.0, line_tau_s=1e-12,
                  frontend_white=0.0, frontend_flicker=0.0, ota_white=0.0, ota_flicker=0.0,
                  ota_noise_bw_hz=1.0)
    for state, vin in enumerate(inputs, start=1):
        params.update({f"col_{state}": vin, f"rep_{state}": 0.0, f"rcol_{state}": 0.0, f"rrep_{state}": 0.0})
    return params


def code_at(folder, temperature, work=None):
    """The model's code from the levels in folder, run in work (by default folder)."""
    inputs = levels(folder, temperature)
    (_, _, code), = run_model.run(run_model.built("verilator"), "verilator", quantizer_params(inputs), 1,
                                  SLOT_CYCLES, GAP_CYCLES, 1, work=work if work is not None else folder)
    return code


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ngspice_run.write_spiceinit(folder)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperature)
    ngspice_run.run(folder, "trim", text)

    low, high = code_at(folder, trim.TRIM_LOW_C), code_at(folder, trim.TRIM_HIGH_C)
    code = code_at(folder, temperature)
    print(f"code_low = {low}")
    print(f"code_high = {high}")
    print(f"code = {code}")
    print(f"error_c = {trim.trimmed_error(code, temperature, low, high):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, ngspice_run.SimulationError, run_model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
