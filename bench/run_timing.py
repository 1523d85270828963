#!/usr/bin/env python3
"""Timing bench: bench/timing.sp with the corner's models, run again where ngspice gives up.

The kit's transistors now and then run to NaN at a clock edge, which stops the transient
(failure note 'Long transients stopped by NaN in the transistor models'). A run that stops
is repeated with the next of a few option sets, and the figures come from the first run
that reaches the end.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_run  # noqa: E402
import timing  # noqa: E402
from wrdata import DataError  # noqa: E402

DECK = ROOT / "bench" / "timing.sp"
# options of each try, after the deck's own
TRIES = ("", "method=trap", "vntol=1e-6 abstol=1e-11")


def deck_text(header, netlist, options):
    """The deck with the models and cells included, its own includes made absolute, and the
    options of this try added."""
    lines = DECK.read_text().splitlines()
    body = [re.sub(r"^\.include (\S+)", lambda match: f".include {ROOT / match.group(1)}", line)
            for line in lines[1:]]
    added = [f".options {options}"] if options else []
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body[:-1] + added
                     + body[-1:]) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice_run.write_spiceinit(folder)
    for tries, options in enumerate(TRIES, start=1):
        name = f"timing{tries}"
        try:
            ngspice_run.run(folder, name, deck_text(header, netlist, options))
        except ngspice_run.SimulationError as error:
            print(f"timing: try {tries} stopped ({error})", file=sys.stderr)
            continue
        print(f"tries = {tries}")
        timing.main_in(folder)
        return 0
    print(f"timing: ngspice gave up in all {len(TRIES)} tries", file=sys.stderr)
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, KeyError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
