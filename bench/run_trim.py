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


def deck(header, netlist, temperatures):
    """The front end at DC in every DEM state at each temperature: a sweep of the board's
    state source, so that each operating point starts from the last one."""
    lines = ["front end at dc for the trim",
             f".include {header}", f".include {netlist}",
             *model_params.board_includes(),
             ".options method=gear reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"dc vstate 0 {2 * len(STATES) - 1} 1",
                  f"wrdata {sweep_file(temperature)} v(col) v(rep)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(temperature):
    return f"trim_{temperature:g}.txt"


def slot_inputs(folder, phase, temperature):
    """V(col) - V(rep) of each DEM state of a phase at one temperature."""
    path = os.path.join(folder, sweep_file(temperature))
    table = read_table(path)
    states = column(table, "v-sweep", path)
    if not np.array_equal(states, np.arange(2 * len(STATES))):
        raise DataError(f"{path}: the states swept are {states.tolist()}, not 0 to {2 * len(STATES) - 1}")
    window = slice((phase - 1) * len(STATES), phase * len(STATES))
    return list(column(table, "v(col)", path)[window] - column(table, "v(rep)", path)[window])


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
    inputs = slot_inputs(folder, 1, temperature) + slot_inputs(folder, 2, temperature)
    (_, _, code), = run_model.run(run_model.built("verilator"), "verilator", quantizer_params(inputs), 1,
                                  SLOT_CYCLES, GAP_CYCLES, 1, work=work if work is not None else folder)
    return code


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ngspice_run.write_spiceinit(folder)
    temperatures = sorted({trim.TRIM_LOW_C, trim.TRIM_HIGH_C, temperature})
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperatures)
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
