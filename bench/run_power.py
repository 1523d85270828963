#!/usr/bin/env python3
"""Power bench: the analog share from transistor transients (bench/power.sp) and the
controller's from its routed netlist, both averaged over a conversion at the corner.

The analog top runs short transients in the I, 4I and gap states, weighted by 3200 and 64
cycles. The controller's switching comes from a conversion of the real-number model on this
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
SLOT_CYCLES = 32
GAP_CYCLES = 16


class BenchError(Exception):
    pass


def analog_uw(log):
    match = re.search(r"^analog_uw\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise BenchError("the power deck printed no analog_uw")
    value = float(match.group(1))
    if not value > 0:
        raise BenchError(f"the analog power is {value} uW")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ngspice_run.write_spiceinit(folder)
    deck = ngspice_run.bench_deck(ROOT / "bench/power.sp", header, netlist)
    analog = ngspice_run.Run(folder, "power", deck)

    # the model's bitstream, noise off, beside the analog transients
    work = folder / "model"
    work.mkdir(exist_ok=True)
    params = model_params.quiet(model_params.corner_params(work)[0])
    bits = folder / "bits.txt"
    run_model.run(run_model.built("verilator"), "verilator", params, 1, SLOT_CYCLES, GAP_CYCLES, 1,
                  work=work, bits=bits)
    controller = power.measure(FLOW, bits, folder / "controller")

    log, _ = analog.finish()
    analog_share = analog_uw(log)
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
