#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

STATES = (("phi2", "t2"), ("phi1", "t1"), ("reset", "tr"))
# the ota's gain with the phi2 load, output at vcm and held 150 mV above and below it
HELD = (("vcm", "a2"), ("high", "a2high"), ("low", "a2low"))
FAIL_PM = -180.0


class MeasureError(Exception):
    pass


def read_table(path):
    # wrdata with wr_singlescale and wr_vecnames: one frequency column, then the
    # real and imaginary part of each vector
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "frequency" or not rows:
        raise MeasureError(f"{path}: no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    columns = {name: data[:, i] for i, name in enumerate(header)}
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return columns


def complex_column(columns, name):
    try:
        return columns[name + "re"] + 1j * columns[name + "im"]
    except KeyError:
        raise MeasureError(f"column {name}re or {name}im missing") from None


def unity_crossing(frequency, values):
    """Frequency of the last fall of |values| through 1, interpolated in log-log."""
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise MeasureError("gain below 1 at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("no crossover below the highest frequency")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    i = falls[-1]
    x0, x1 = math.log(frequency[i]), math.log(frequency[i + 1])
    y0, y1 = math.log(magnitude[i]), math.log(magnitude[i + 1])
    return i, math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))


def phase_margin(frequency, loop):
    """Crossover frequency and phase margin of a return ratio.

    The phase is unwrapped from the lowest frequency, where the return ratio
    of a negative feedback loop is positive and real.
    """
    i, crossover = unity_crossing(frequency, loop)
    if loop[0].real <= 0:
        raise MeasureError("return ratio not positive at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    share = math.log(crossover / frequency[i]) / math.log(frequency[i + 1] / frequency[i])
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    return crossover, 180.0 + phase_at


def measure(columns):
    frequency = columns["frequency"]
    figures = {}
    margins = []
    for state, name in STATES:
        crossover, margin = phase_margin(frequency, complex_column(columns, name))
        figures[f"pm_{state}_deg"] = margin
        figures[f"ugf_{state}_mhz"] = crossover / 1e6
        margins.append(margin)
    for level, name in HELD:
        gain = complex_column(columns, name)
        if abs(gain[0]) <= 1:
            raise MeasureError(f"{name}: gain below 1 at the lowest frequency")
        figures[f"gain_{level}_db"] = 20 * math.log10(abs(gain[0]))
    gain = complex_column(columns, "a2")
    figures["dc_gain_db"] = figures["gain_vcm_db"]
    figures["gbw_mhz"] = unity_crossing(frequency, gain)[1] / 1e6
    figures["ugf_mhz"] = figures["ugf_phi2_mhz"]
    figures["phase_margin_deg"] = min(margins)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_table(os.path.join(folder, "loop_gain.txt")))
    except (OSError, ValueError, MeasureError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        print(f"phase_margin_deg = {FAIL_PM}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
