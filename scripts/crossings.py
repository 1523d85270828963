#!/usr/bin/env python3
"""Table of each block's figures at the crossing and locked corners.

Reads the figures that the benches printed (name = value lines of run.log and
post.log) from the run folders that `signoff sim --out FOLDER` leaves under
FOLDER/spec/BENCH/CORNER, and writes them as a reStructuredText simple table, one
row a figure and one column a corner.
"""

import argparse
import os
import re
import sys

from spicedata import figures as parse_figures

# block, bench, figure, label
FIGURES = (
    ("bias", "startup", "delay_us", "start-up delay (us)"),
    ("bias", "startup", "unit_current_na", "unit current (nA)"),
    ("ota", "ota", "phase_margin_deg", "least phase margin (deg)"),
    ("ota", "ota", "ugf_reset_mhz", "crossover in reset (MHz)"),
    ("ota", "ota", "dc_gain_db", "DC gain (dB)"),
    ("pixel, pixel_bank, bias_array", "frontend", "slope_uv_per_k", "delta-V slope (uV/K)"),
    ("pixel, pixel_bank, bias_array", "frontend", "curvature_c", "curvature (C)"),
    ("pixel, pixel_bank, bias_array", "frontend", "col_phase2_v", "column level at 4I (V)"),
    ("comparator", "comparator", "trip_mv", "trip point (mV)"),
    ("comparator", "comparator", "decision_ns", "decision at 1 mV (ns)"),
    ("clock path", "timing", "strobe_after_phi2_ns", "strobe after phi2 (ns)"),
    ("clock path", "timing", "bit_before_phi1e_ns", "bit before phi1e (ns)"),
    ("integrator", "timing", "residual_pct", "phi2 residual by sign (%)"),
    # at vddd 0.95 V, the level_up_delay row's condition
    ("level_up", "level_up", "rise_ns", "clock shifter rising delay (ns)"),
    ("level_up", "level_up", "fall_ns", "clock shifter falling delay (ns)"),
)

LOGS = ("run.log", "post.log", "command.log")


class CollectError(Exception):
    pass


def run_folders(folder, bench, corner):
    """The bench's run folders at one corner: CORNER, or CORNER with the conditions of a row's
    at appended as _NAME_VALUE (level_up_delay's typ_vddd_0.95), but never another corner whose
    name merely begins with this one's (slow_cold_bcs beside slow_cold)."""
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        return []
    condition = re.compile(rf"{re.escape(corner)}(_[a-z][a-z0-9]*_[-+0-9.e]+)*")
    return [os.path.join(runs, name) for name in sorted(os.listdir(runs))
            if condition.fullmatch(name) and os.path.isdir(os.path.join(runs, name))]


def bench_figures(folder, bench, corner):
    """Printed figures of one bench at one corner; a run that left no folder has none."""
    found = {}
    for run in run_folders(folder, bench, corner):
        for name in LOGS:
            path = os.path.join(run, name)
            if os.path.exists(path):
                with open(path, encoding="utf-8", errors="replace") as handle:
                    for key, values in parse_figures(handle.read()).items():
                        found.setdefault(key, []).extend(values)
    return found


def cell(values):
    """One figure as text: a single value, or the span of several."""
    if values is None:
        return "not run"
    if not values:
        return "no figure"
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.3g}"
    return f"{low:.3g} to {high:.3g}"


def collect(folder, corners, benches):
    rows = []
    for block, bench, name, label in FIGURES:
        cells = []
        for corner in corners:
            if bench in benches:
                cells.append(cell(bench_figures(folder, bench, corner).get(name, [])))
            else:
                cells.append(cell(None))
        rows.append((block, label, cells))
    return rows


def simple_table(corners, rows):
    """reStructuredText simple table; cells are separated by at least two spaces."""
    table = [["block", "figure", *corners]] + [[block, label, *cells] for block, label, cells in rows]
    widths = [max(len(line[i]) for line in table) for i in range(len(table[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    lines = [rule, line(table[0]), rule]
    lines.extend(line(cells) for cells in table[1:])
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True, help="the benches that were run")
    args = parser.parse_args(argv)

    if not os.path.isdir(os.path.join(args.folder, "spec")):
        raise CollectError(f"{args.folder}: no spec folder of a signoff sim run")

    unknown = sorted(set(args.benches) - {bench for _, bench, _, _ in FIGURES})
    if unknown:
        raise CollectError(f"no figures are listed for bench {', '.join(unknown)}")

    rows = collect(args.folder, args.corners, args.benches)
    sys.stdout.write(simple_table(args.corners, rows))
    empty = [f"{label} at {corner}" for _, label, cells in rows
             for corner, text in zip(args.corners, cells) if text == "no figure"]
    for item in empty:
        print(f"crossings: {item} printed no figure", file=sys.stderr)
    return 1 if empty else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CollectError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
