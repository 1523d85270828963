#!/usr/bin/env python3
"""Power bench: the analog share from transistor transients (bench/power.sp) and the
controller's from its routed netlist, both averaged over a conversion at the corner.

The analog top runs short transients in the I, 4I and gap states, side by side, weighted by
3200 and 64 cycles. A state whose run ngspice gives up on (the transistor models' NaN after a
latch's edge, failure note 'Long transients stopped by NaN in the transistor models') runs again
whole with the next of a few option sets; its window is an average, so no part of a stopped run
is kept. The controller's switching comes from a conversion of the real-number model on this
corner's block simulations with 32-cycle slots and 16-cycle gaps, whose bitstream drives the
routed netlist of make flow in a gate-level run; its slot and gap windows are weighted by 3200
and 64 cycles in turn.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "flow"))

import model_params  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
import run_model  # noqa: E402

FLOW = ROOT / "build" / "flow"
DECK = ROOT / "bench" / "power.sp"
SLOT_CYCLES = 32
GAP_CYCLES = 16
PERIOD = 488.28125e-9
# the deck's first falling clock edge
CLOCK_DELAY = 2e-9
# each state's window: four whole periods after four of settling
WINDOW = (4 * PERIOD + CLOCK_DELAY, 8 * PERIOD + CLOCK_DELAY)
# column units on and clocks running in each state
STATES = {"i": (1, 1), "4i": (4, 1), "gap": (1, 0)}
# cycles of each state in a conversion: five slots of 3200 counted cycles a phase, one unit on
# in phase 1 and four in phase 2, and five gaps of 64 cycles in each phase
WEIGHTS = {"i": 16000, "4i": 16000, "gap": 640}
# options and maximum step (ns) of each try of a state, all of them gear
TRIES = (("", 5), ("vntol=1e-6 abstol=1e-11", 5), ("", 2), ("reltol=1e-4", 5))


class BenchError(Exception):
    pass


def deck_text(header, netlist, state, options, step_ns):
    """The deck of one state with the models and cells included, its own includes made
    absolute, the state's units and running, this try's options and a transient to the end of
    the window."""
    units, running = STATES[state]
    title, *body = ngspice_run.bench_deck(DECK, header, netlist).splitlines()
    body = [re.sub(r"\bunits=\d+ running=\d+", f"units={units} running={running}", line)
            if line.startswith(".param") else line for line in body if line.strip() != ".end"]
    added = [f".options {options}"] if options else []
    first, last = WINDOW
    control = [
        ".control",
        f"tran 10n {last:.9g} 0 {step_ns:g}n",
        "let supply = -v(vdda) * i(vsupply_a) * 1e6",
        f"meas tran power avg supply from={first:.9g} to={last:.9g}",
        "echo power_uw = $&power",
        ".endc",
        ".end",
    ]
    return "\n".join([f"{title}, {state} state"] + body + added + control) + "\n"


def state_uw(log, name):
    match = re.search(r"^power_uw\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise BenchError(f"{name} printed no power_uw")
    value = float(match.group(1))
    if not value > 0:
        raise BenchError(f"{name} gave an analog power of {value} uW")
    return value


def finish_state(folder, header, netlist, state, first_run):
    """The state's average power in uW and its stopped tries, from the first try's run already
    started and, after a stop, the next tries one after another."""
    run, stops = first_run, 0
    for count, (options, step_ns) in enumerate(TRIES, start=1):
        if run is None:
            run = ngspice_run.Run(folder, f"power_{state}_try{count}",
                                  deck_text(header, netlist, state, options, step_ns))
        try:
            log, _ = run.finish()
            return state_uw(log, run.name), stops
        except ngspice_run.SimulationError:
            stops += 1
            run = None
    raise BenchError(f"ngspice gave up on the {state} state in all {len(TRIES)} tries; the last is "
                     f"in power_{state}_try{len(TRIES)}.log")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice_run.write_spiceinit(folder)
    options, step_ns = TRIES[0]
    first_runs = {state: ngspice_run.Run(folder, f"power_{state}_try1",
                                         deck_text(header, netlist, state, options, step_ns))
                  for state in STATES}

    # the model's bitstream, noise off, beside the analog transients
    work = folder / "model"
    work.mkdir(exist_ok=True)
    params = model_params.quiet(model_params.corner_params(work)[0])
    bits = folder / "bits.txt"
    run_model.run(run_model.built("verilator"), "verilator", params, 1, SLOT_CYCLES, GAP_CYCLES, 1,
                  work=work, bits=bits)
    controller = power.measure(FLOW, bits, folder / "controller")

    powers, stops = {}, 0
    for state, run in first_runs.items():
        powers[state], stopped = finish_state(folder, header, netlist, state, run)
        stops += stopped
    analog_share = sum(WEIGHTS[state] * powers[state] for state in STATES) / sum(WEIGHTS.values())
    for state in STATES:
        print(f"power_{state}_uw = {powers[state]:.4f}")
    print(f"analog_stops = {stops}")
    print(f"analog_uw = {analog_share:.4f}")
    print(f"controller_slot_uw = {controller.slot_uw:.4f}")
    print(f"controller_gap_uw = {controller.gap_uw:.4f}")
    print(f"controller_uw = {controller.controller_uw:.4f}")
    print(f"total_uw = {analog_share + controller.controller_uw:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_params.ParameterError, run_model.ModelError, power.FlowError,
            ngspice_run.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
