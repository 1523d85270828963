#!/usr/bin/env python3
"""Timing bench: bench/timing.sp with the corner's models, over ten clock periods.

The kit's transistors now and then run to NaN at a clock edge, which stops the transient
(failure note 'Long transients stopped by NaN in the transistor models'). As in the chain
bench, a run that stops is cut at the last quarter period before a falling clock edge that it
passed, and a new run goes on from the node voltages there; where it stopped before any such
point, the piece is run again with the next of a few option sets. The pieces' waveforms are
joined and measured by scripts/timing.py.
"""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import ngspice_run  # noqa: E402
import spicedata  # noqa: E402
from run_chain import BenchError as ChainError, failure_time_ns, ic_lines  # noqa: E402
import timing  # noqa: E402
from wrdata import DataError, read_table  # noqa: E402

DECK = ROOT / "bench" / "timing.sp"
PERIOD = 488.28125e-9
STOP = 5e-6
# the integrator's reset ends after the second falling edge; no piece starts before
FIRST_CUT = 2.75 * PERIOD
# options of each try of a piece, after the deck's own; all of them gear, since the trapezoidal
# rule leaves ringing on the comparator's nodes (failure note 'Trapezoidal ringing in the chain')
TRIES = ("", "vntol=1e-6 abstol=1e-11", "rshunt=1e9", "reltol=1e-4")
VECTORS = ("v(vdda) v(xdut.phi2) v(xdut.phi2e) v(xdut.phi1e) v(xdut.strobe) v(xdut.bith) v(xdut.bithb) "
           "v(xdut.xcomparator.outp) v(xdut.xcomparator.outn) v(xdut.xintegrator.vg) v(xdut.intout) "
           "v(xdut.vcm) v(run)")


class BenchError(Exception):
    pass


def deck_text(header, netlist, options, start=0.0, initial=()):
    """The deck from start (s) to STOP with the models and cells included, its own includes made
    absolute, the node voltages to start from, and the options of this try."""
    body = [re.sub(r"\bstart=0\b", f"start={start:.9g}", line) if line.startswith(".param") else line
            for line in ngspice_run.bench_deck(DECK, header, netlist).splitlines() if line.strip() != ".end"]
    added = [f".options {options}"] if options else []
    control = [
        *initial,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        "option numdgt=9",
        # a run that ngspice gives up on still writes what it reached
        f"tran {PERIOD / 4:.9g} {STOP - start:.9g} 0 2n",
        f"wrdata timing_piece.txt {VECTORS}",
        "linearize",
        "write end.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(body + added + control) + "\n"


def cut_point(start, failed_at):
    """The last quarter period before a falling edge that a run from start passed before failing
    at failed_at (both s, from the bench's zero), or None."""
    cut = (math.floor((failed_at - 1e-9) / PERIOD + 0.25) - 0.25) * PERIOD
    if cut <= start + 1e-12 or cut < FIRST_CUT - 1e-12:
        return None
    return cut


def join(pieces):
    """One table of the pieces' rows, each piece up to where the next one starts."""
    names = list(pieces[0][1])
    rows = []
    for number, (start, table) in enumerate(pieces):
        if list(table) != names:
            raise BenchError("the pieces wrote different vectors")
        end = pieces[number + 1][0] if number + 1 < len(pieces) else math.inf
        time = table["time"] + start
        keep = time < end - 1e-13
        rows.append(np.column_stack([time[keep]] + [table[name][keep] for name in names[1:]]))
    return names, np.vstack(rows)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice_run.write_spiceinit(folder)
    pieces, runs, stops = [], 0, 0
    start, initial = 0.0, ()
    while True:
        for options in TRIES:
            runs += 1
            name = f"timing{runs}"
            for stale in ("timing_piece.txt", "end.raw"):
                (folder / stale).unlink(missing_ok=True)
            try:
                ngspice_run.run(folder, name, deck_text(header, netlist, options, start, initial))
                pieces.append((start, read_table(folder / "timing_piece.txt")))
                cut = None
                break
            except ngspice_run.SimulationError:
                stops += 1
                failed_ns = failure_time_ns((folder / f"{name}.log").read_text(errors="replace"))
                cut = None if failed_ns is None or not (folder / "end.raw").exists() else \
                    cut_point(start, start + failed_ns * 1e-9)
                if cut is not None:
                    pieces.append((start, read_table(folder / "timing_piece.txt")))
                    break
        else:
            raise BenchError(f"ngspice gave up before the first cut in all {len(TRIES)} tries from "
                             f"{start * 1e9:.0f} ns; the last is in {name}.log")
        if cut is None:
            break
        values, kinds = spicedata.read_ascii_raw(folder / "end.raw")
        index = int(round((cut - start) / (PERIOD / 4)))
        if index >= len(values["time"]) or abs(values["time"][index] - (cut - start)) > 1e-12:
            raise BenchError(f"the grid of {name} holds no point at {cut * 1e9:.1f} ns")
        start, initial = cut, ic_lines(values, kinds, index)

    names, rows = join(pieces)
    with open(folder / "timing.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    print(f"runs = {runs}")
    print(f"stops = {stops}")
    timing.main_in(str(folder))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ChainError, DataError, KeyError, OSError, ValueError,
            ngspice_run.SimulationError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
