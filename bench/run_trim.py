#!/usr/bin/env python3
"""Trim bench: the front end at DC in every DEM state, codes through the quantizer,
a two-point trim at 0 and 65 C, and the trimmed error at the row's temperature."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import ngspice_run  # noqa: E402
import quantizer  # noqa: E402
import trim  # noqa: E402
from wrdata import DataError, column, read_table  # noqa: E402

SLOT_CYCLES = 3200
STATES = range(1, 6)


def deck(header, netlist, temperatures):
    """The front end at DC in every DEM state at each temperature: a sweep of the board's
    state source, so that each operating point starts from the last one."""
    lines = ["front end at dc for the trim",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice/pixel_bank.sp'}",
             f".include {ROOT / 'bench/photodiode.sp'}",
             f".include {ROOT / 'bench/frontend_board.sp'}",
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


def code_at(folder, temperature):
    return quantizer.conversion_code(slot_inputs(folder, 1, temperature),
                                     slot_inputs(folder, 2, temperature), SLOT_CYCLES)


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
    except (DataError, ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
