"""Parameters of the real-number model from block simulations at the run's corner.

Every figure here comes from ngspice runs made in the caller's run folder with the corner's
header and netlist: nothing is read from an earlier run. The noise figures are estimates from
.noise, since the transistors are silent in a transient.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import loop_gain  # noqa: E402
import ngspice_run  # noqa: E402
import timing  # noqa: E402
from wrdata import DataError, column, read_table  # noqa: E402

CLOCK_HZ = 2.048e6
VREF = 0.3
CIN = 50e-15
CFB = 25e-15
CINT = 100e-15
STATES = 10
TEST_CURRENT = 1e-9
LINE_PROBE_HZ = 10e6
BOLTZMANN = 1.380649e-23

# an estimate of the folded cascode's output range either side of vcm; in a conversion the
# integrator stays within about 0.15 V of vcm, so only a start at the rail reaches it
VSWING = 1.0

# flicker is read below this frequency, the white floor above the flicker corner
FLICKER_BAND_HZ = (1.0, 100.0)
FRONTEND_WHITE_BAND_HZ = (3e3, 10e3)
OTA_WHITE_BAND_HZ = (100e3, 1e6)


class ParameterError(Exception):
    pass


# the front end at DC: both banks, the bias array and the bias, steered through the level
# shifters, with the OTA's input leg on iota
FRONTEND_BOARD = ("spice/pixel_bank.sp", "bench/photodiode.sp", "bench/unit_steering.sp", "bench/frontend_board.sp")


def _include(path):
    return f".include {ROOT / path}"


def board_includes():
    return [_include(path) for path in FRONTEND_BOARD]


def frontend_deck(header, netlist, temperature=None, noise=True, tag=""):
    """The front end at DC: the ten DEM states as they are, then with 1 nA drawn from COL and from REP for
    each line's source resistance, a small-signal current at 10 MHz for the line's capacitance,
    and, with noise, .noise of COL less REP in one state of each phase. A temperature other
    than the corner's is set in the deck."""
    lines = ["front end for the model's parameters",
             f".include {header}", f".include {netlist}",
             *board_includes(),
             "itestcol col 0 dc 0 ac 0",
             "itestrep rep 0 dc 0 ac 0",
             ".options method=gear reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             *([f"option temp={temperature:g}"] if temperature is not None else []),
             f"dc vstate 0 {STATES - 1} 1", f"wrdata model_levels{tag}.txt v(col) v(rep)",
             f"alter itestcol dc = {TEST_CURRENT:g}",
             f"dc vstate 0 {STATES - 1} 1", f"wrdata model_levels_col{tag}.txt v(col) v(rep)",
             "alter itestcol dc = 0",
             f"alter itestrep dc = {TEST_CURRENT:g}",
             f"dc vstate 0 {STATES - 1} 1", f"wrdata model_levels_rep{tag}.txt v(col) v(rep)",
             "alter itestrep dc = 0",
             "alter vstate dc = 0",
             "alter itestcol acmag = 1",
             f"ac lin 1 {LINE_PROBE_HZ:g} {LINE_PROBE_HZ:g}",
             "let zcol = mag(v(col))",
             'echo "line_impedance $&zcol"',
             "alter itestcol acmag = 0"]
    for phase, state in ((1, 0), (2, 5)) if noise else ():
        lines += [f"alter vstate dc = {state}",
                  "noise v(col, rep) vnoise dec 10 1 100k",
                  "setplot previous",
                  "let density = onoise_spectrum",
                  f"wrdata model_noise_{phase}.txt density"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels_deck(header, netlist, temperatures):
    """The front end's levels in the ten DEM states at each temperature, one sweep after another."""
    lines = ["front end levels for the model's sensitivity",
             f".include {header}", f".include {netlist}",
             *board_includes(),
             ".options method=gear reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}", f"dc vstate 0 {STATES - 1} 1",
                  f"wrdata model_levels_at_{index}.txt v(col) v(rep)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_levels(folder, header, netlist, temperatures):
    """COL and REP in each DEM state at each temperature, as parameters of the model: the line
    resistances stay those of the corner, since kT/qI with a PTAT unit current hardly moves."""
    ngspice_run.run(folder, "model_levels_at", levels_deck(header, netlist, temperatures))
    result = []
    for index in range(len(temperatures)):
        col, rep = read_states(pathlib.Path(folder) / f"model_levels_at_{index}.txt")
        levels = {f"col_{state + 1}": float(col[state]) for state in range(STATES)}
        levels.update({f"rep_{state + 1}": float(rep[state]) for state in range(STATES)})
        result.append(levels)
    return result


def ota_noise_deck(header, netlist, vdd):
    """The OTA as a follower on its own bias block, input at mid-supply: .noise referred to
    the input."""
    lines = ["ota input noise for the model's parameters",
             f".include {header}", f".include {netlist}",
             "vdda vdda 0 {vdd}",
             "xbias vbn vbc iota vcm vrst vdda 0 bias",
             "cwi iota 0 10f",
             "cwv vcm 0 20f",
             f"vin inp 0 dc {vdd / 2:.6g} ac 1",
             "xota inp out out iota vdda 0 ota",
             "cload out 0 100f",
             ".options method=gear reltol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "op",
             "noise v(out) vin dec 10 1 10meg",
             "setplot previous",
             "let density = inoise_spectrum",
             "wrdata model_ota_noise.txt density",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_states(path):
    table = read_table(path)
    states = column(table, "v-sweep", path)
    if not np.array_equal(states, np.arange(STATES)):
        raise DataError(f"{path}: the states swept are {states.tolist()}, not 0 to {STATES - 1}")
    return column(table, "v(col)", path), column(table, "v(rep)", path)


def fit_noise(frequency, density, white_band):
    """(white V2/Hz, flicker K in V2) of a density in V/rtHz: K from the mean of f S(f) over
    the flicker band less the white floor, the floor from the mean of S(f) over white_band."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if frequency.size < 2 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ParameterError("the noise density is empty, not finite or not positive")
    white_part = (frequency >= white_band[0]) & (frequency <= white_band[1])
    flicker_part = (frequency >= FLICKER_BAND_HZ[0]) & (frequency <= FLICKER_BAND_HZ[1])
    if not white_part.any() or not flicker_part.any():
        raise ParameterError("the noise sweep misses the flicker or the white band")
    white = float(np.min(power[white_part]))
    flicker = float(np.mean(frequency[flicker_part] * (power[flicker_part] - white)))
    if flicker <= 0:
        raise ParameterError("no flicker noise above the white floor")
    return white, flicker


def noise_table(path):
    table = read_table(path)
    return column(table, "frequency", path), column(table, "density", path)


def frontend(folder, header, netlist, temperature=None, noise=True, tag=""):
    """DC levels, source resistances, the line's time constant and, with noise, the noise of
    COL less REP."""
    log, _ = ngspice_run.run(folder, f"model_frontend{tag}",
                             frontend_deck(header, netlist, temperature, noise, tag))
    col, rep = read_states(pathlib.Path(folder) / f"model_levels{tag}.txt")
    col_drawn, _ = read_states(pathlib.Path(folder) / f"model_levels_col{tag}.txt")
    _, rep_drawn = read_states(pathlib.Path(folder) / f"model_levels_rep{tag}.txt")
    params = {}
    for index in range(STATES):
        resistance_col = (col[index] - col_drawn[index]) / TEST_CURRENT
        resistance_rep = (rep[index] - rep_drawn[index]) / TEST_CURRENT
        if resistance_col <= 0 or resistance_rep <= 0:
            raise ParameterError(f"state {index + 1}: a line's source resistance is not positive")
        params[f"col_{index + 1}"] = float(col[index])
        params[f"rep_{index + 1}"] = float(rep[index])
        params[f"rcol_{index + 1}"] = float(resistance_col)
        params[f"rrep_{index + 1}"] = float(resistance_rep)

    match = re.search(r"^line_impedance\s+([-+0-9.eE]+)", log, re.M)
    if not match:
        raise ParameterError("the front end's log has no line impedance")
    capacitance = 1.0 / (2 * math.pi * LINE_PROBE_HZ * float(match.group(1)))
    params["line_tau_s"] = params["rcol_1"] * capacitance

    if not noise:
        return params
    # each phase's noise lasts half the conversion, so the model takes their mean density
    fits = [fit_noise(*noise_table(pathlib.Path(folder) / f"model_noise_{phase}.txt"), FRONTEND_WHITE_BAND_HZ)
            for phase in (1, 2)]
    params["frontend_white"] = sum(fit[0] for fit in fits) / 2
    params["frontend_flicker"] = sum(fit[1] for fit in fits) / 2
    return params


def ota(folder, header, netlist, vdd):
    """DC gain, offset and the phi2 crossover from the ota bench's deck, and the input noise."""
    folder = pathlib.Path(folder)
    work = folder / "model_ota"
    work.mkdir(exist_ok=True)
    shutil.copy(folder / ".spiceinit", work / ".spiceinit")
    log, _ = ngspice_run.run(work, "ota", ngspice_run.bench_deck(ROOT / "bench/ota.sp", header, netlist))
    match = re.search(r"^ota_offset_uv\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise ParameterError("the ota deck printed no offset")
    figures = loop_gain.measure(read_table(work / "loop_gain.txt"))

    ngspice_run.run(folder, "model_ota_noise", ota_noise_deck(header, netlist, vdd))
    frequency, density = noise_table(folder / "model_ota_noise.txt")
    white, flicker = fit_noise(frequency, density, OTA_WHITE_BAND_HZ)
    return {"ota_gain": 10 ** (figures["dc_gain_db"] / 20),
            "ota_offset_v": float(match.group(1)) * 1e-6,
            "ota_white": white,
            "ota_flicker": flicker,
            # one-pole closed loop in phi2: noise bandwidth pi/2 times the crossover
            "ota_noise_bw_hz": math.pi / 2 * figures["ugf_phi2_mhz"] * 1e6}


PHASES = ("phi1e", "phi1", "phi2e", "phi2")
# options added to each try of the edges' and the settling's transients, all of them gear: the
# kit's transistors can run to NaN a step after a latch's edge, and where that happens moves with
# the options and the machine (failure note 'Power bench stopped at node vref')
TRANSIENT_TRIES = ("", "vntol=1e-6 abstol=1e-11", "rshunt=1e12", "reltol=1e-5")
PERIOD_NS = 488.28125
RESET_CYCLES = 2
SETTLE_CYCLES = 10
# the phase generator's run: its last whole period is measured
EDGE_CYCLES = 4


def _integrator_preamble(title, header, netlist):
    """A deck's first lines around the integrator: the corner's models and cells, the analog
    supply, and the bias block with the wire loads of iota and vcm in the analog top."""
    return [title, f".include {header}", f".include {netlist}", _include("spice/integrator.sp"),
            "vdda vdda 0 {vdd}",
            "xbias vbn vbc iota vcm vrst vdda 0 bias",
            "cwi iota 0 10f",
            "cwv vcm 0 20f"]


def edges_deck(header, netlist, vdd, vddd):
    """The clock's and run's level shifters and the phase generator at the corner, driving the
    integrator's switches and the reference multiplexer's gates as in the analog top."""
    lines = [*_integrator_preamble("phase generator edges for the model's parameters", header, netlist),
             "vddd vddd 0 {vddd}",
             "* clock through its source impedance, run high, the integrator held in reset so that its",
             "* summing node has a dc path",
             f"vclock clk_s 0 pulse({vddd:.4g} 0 {PERIOD_NS / 4:.4f}n 1n 1n {PERIOD_NS / 2 - 1:.4f}n {PERIOD_NS:.5f}n)",
             "rclock clk_s clk_l 200",
             "rrun vddd run_l 1k",
             "rrstint vddd rstint_l 1k",
             "xclk clk_l clk clkb vddd vdda 0 level_up",
             "xrun run_l run runb vddd vdda 0 level_up",
             "xrstint rstint_l rstint rstintb vddd vdda 0 level_up",
             "xphase clk clkb run runb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe vdda 0 phase_generator",
             "* lines at mid-supply through a follower's resistance, reference plate on its source",
             "rcol vcm col 100k",
             "rrep vcm rep 100k",
             "rfb 0 fbp 2k",
             "xint col rep fbp vcm out phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb iota "
             "vdda 0 integrator",
             "* the reference multiplexer's selects and the comparator's tail on the phases and the strobe",
             "cmux1 phi1 0 6f",
             "cmux2 phi2 0 6f",
             "cstrobe strobe 0 10f",
             "* wire estimates as in the analog top",
             *[f"cw_{name} {name} 0 5f" for name in ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e",
                                                      "phi2eb", "strobe", "clk", "clkb", "run", "runb")],
             ".options method=gear reltol=1e-4",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran 0.05n {EDGE_CYCLES * PERIOD_NS:.3f}n 0 0.5n",
             "wrdata model_edges.txt " + " ".join(f"v({name})" for name in PHASES),
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges_from(path, vdd, period_ns=PERIOD_NS):
    """Each phase's (fall, rise, transition) in ns over the run's last whole period, from the
    phi1e fall that ends phi1; a transition is the time from 10 % to 90 % of vdd, the worse of
    the phase's two edges."""
    table = read_table(path)
    time = column(table, "time", path) * 1e9
    level = vdd / 2
    phi1e = column(table, "v(phi1e)", path)
    starts = timing.crossings(time, phi1e, level, rising=False)
    starts = starts[starts + period_ns <= time[-1]]
    if starts.size < 1:
        raise ParameterError(f"{path}: phi1e never ended within a whole period of the run's end")
    begin = starts[-1]
    edges = {}
    for name in PHASES:
        signal = column(table, f"v({name})", path)
        times = []
        for rising in (False, True):
            found = timing.crossings(time, signal, level, rising)
            # every edge lies within a few tens of ns after phi1e's fall or before the next one
            found = found[(found >= begin - 0.02 * period_ns) & (found < begin + 0.98 * period_ns)]
            if found.size != 1:
                raise ParameterError(f"{path}: {name} {'rose' if rising else 'fell'} {found.size} times "
                                     f"in the last period")
            low = timing.crossings(time, signal, 0.1 * vdd, rising)
            high = timing.crossings(time, signal, 0.9 * vdd, rising)
            first, last = (low, high) if rising else (high, low)
            before = first[first <= found[0]]
            after = last[last >= found[0]]
            if not before.size or not after.size:
                raise ParameterError(f"{path}: {name} has no whole edge in the last period")
            times.append((found[0] - begin, after[0] - before[-1]))
        (fall, fall_edge), (rise, rise_edge) = times
        edges[name] = (fall, rise, max(fall_edge, rise_edge))
    return edges


def run_transient(folder, name, text):
    """Run a transient deck whose figures are read from the files it writes; where ngspice
    gives up, run it again whole with the next try's options, and fail after the last."""
    for count, options in enumerate(TRANSIENT_TRIES, start=1):
        deck = text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1) if options else text
        try:
            return ngspice_run.run(folder, name if count == 1 else f"{name}_try{count}", deck)
        except ngspice_run.SimulationError as error:
            stopped = error
    raise stopped


def phase_edges(folder, header, netlist, vdd, vddd):
    run_transient(folder, "model_edges", edges_deck(header, netlist, vdd, vddd))
    return edges_from(pathlib.Path(folder) / "model_edges.txt", vdd)


def phase_pwl(name, vdd, edges, inverted=False):
    """PWL of a phase signal with the phase generator's edges: on through the reset cycles for
    phi1, off for phi2, then each cycle's edges; inverted gives its complement."""
    fall, rise, ramp = edges[name]
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    first = name.startswith("phi1")
    points = [(0.0, high if first else low)]
    for cycle in range(RESET_CYCLES, SETTLE_CYCLES):
        begin = cycle * PERIOD_NS
        if first:
            points += [(begin + fall, high), (begin + fall + ramp, low),
                       (begin + rise, low), (begin + rise + ramp, high)]
        else:
            points += [(begin + rise, low), (begin + rise + ramp, high),
                       (begin + fall, high), (begin + fall + ramp, low)]
    return "pwl(" + " ".join(f"{time:.3f}n {level:.4g}" for time, level in points) + ")"


def settling_deck(header, netlist, vdd, edges, front):
    """The integrator (OTA and switch network) on its own bias block, driven with the phase
    generator's edges; the column and replica at phase 1's first state, each through its
    source resistance with the line's capacitance, as the front end gives them at the corner;
    the reference plate moved by vref in alternate directions as phi2 closes; the integrator
    reset for the first two cycles."""
    phi2_rise, phi2_ramp = edges["phi2"][1], edges["phi2"][2]
    reference = [(0.0, 0.0)]
    for cycle in range(RESET_CYCLES, SETTLE_CYCLES):
        turn = cycle * PERIOD_NS + phi2_rise
        level = VREF if cycle % 2 == 0 else 0.0
        reference += [(turn, VREF - level), (turn + phi2_ramp, level)]
    # the reset opens with phi1e's fall at the end of the second cycle
    release = RESET_CYCLES * PERIOD_NS + edges["phi1e"][0] - edges["phi1e"][2]
    ramp = edges["phi1e"][2]
    capacitance = front["line_tau_s"] / front["rcol_1"]
    lines = [*_integrator_preamble("integrator settling for the model's parameters", header, netlist),
             f"vcolumn colsource 0 {front['col_1']:.9g}",
             f"rcol colsource col {front['rcol_1']:.6g}",
             f"ccol col 0 {capacitance:.6g}",
             f"vreplica repsource 0 {front['rep_1']:.9g}",
             f"rrep repsource rep {front['rrep_1']:.6g}",
             f"crep rep 0 {capacitance:.6g}",
             "vref fbs 0 pwl(" + " ".join(f"{time:.3f}n {level:.4g}" for time, level in reference) + ")",
             "* the reference's source and the multiplexer's switch",
             "rfb fbs fbp 2k",
             "* comparator input and wire",
             "cout out 0 25f",
             f"vrstint rstint 0 pwl(0 {vdd:.4g} {release:.3f}n {vdd:.4g} {release + ramp:.3f}n 0)",
             f"vrstintb rstintb 0 pwl(0 0 {release:.3f}n 0 {release + ramp:.3f}n {vdd:.4g})"]
    for name in PHASES:
        lines.append(f"v{name} {name} 0 {phase_pwl(name, vdd, edges)}")
        lines.append(f"v{name}b {name}b 0 {phase_pwl(name, vdd, edges, inverted=True)}")
    lines += ["xint col rep fbp vcm out phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb iota "
              "vdda 0 integrator",
              ".options method=gear reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 0.5n {SETTLE_CYCLES * PERIOD_NS:.3f}n 0 2n",
              "wrdata model_settling.txt v(xint.vg) v(vcm) v(out) v(phi2e) v(phi1e)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling(folder, header, netlist, vdd, vddd, front):
    """Residual of each sign when phi2e opens, from the integrator's own transient on the phase
    generator's edges and the front end's lines (front, from frontend()): the worst over the
    cycles after the first two, as the timing bench reads it on the whole top."""
    folder = pathlib.Path(folder)
    edges = phase_edges(folder, header, netlist, vdd, vddd)
    run_transient(folder, "model_settling", settling_deck(header, netlist, vdd, edges, front))
    return settling_from(folder / "model_settling.txt", vdd)


def settling_from(path, vdd):
    table = read_table(path)
    time = column(table, "time", path)
    level = vdd / 2
    phi2e = column(table, "v(phi2e)", path)
    rises = timing.crossings(time, phi2e, level, rising=True)
    falls = timing.crossings(time, phi2e, level, rising=False)
    phi1e_falls = timing.crossings(time, column(table, "v(phi1e)", path), level, rising=False)
    if rises.size <= timing.SKIPPED_CYCLES + 2:
        raise ParameterError(f"{path}: phi2e rose {rises.size} times")
    steps = timing.residuals(time, column(table, "v(xint.vg)", path), column(table, "v(vcm)", path),
                             column(table, "v(out)", path), rises[timing.SKIPPED_CYCLES:], falls, phi1e_falls)
    figures = {}
    for name, sign in (("settle_rise", 1), ("settle_fall", -1)):
        worst = timing.worst_by_sign(steps, sign)
        if worst is None:
            raise ParameterError(f"{path}: no step of the virtual ground to the {name[7:]}")
        figures[name] = worst
    return figures


def constants(temperature_c):
    return {"clock_hz": CLOCK_HZ, "vref": VREF, "cin": CIN, "cfb": CFB, "cint": CINT, "vswing": VSWING,
            "temperature_k": temperature_c + 273.15,
            # a first-order loop shapes the comparator's offset out of the count, so it is
            # taken as zero and no bench measures it
            "comparator_offset_v": 0.0,
            "noise_frontend": 1, "noise_ota": 1, "noise_ktc": 1, "vint_start": 0.0}


def quiet(params):
    """The same parameters with every noise source off."""
    return dict(params, noise_frontend=0, noise_ota=0, noise_ktc=0)


def corner_params(folder, offsets_k=()):
    """Every parameter of the model at the run's corner, from this run's block simulations two at
    a time, with the front end's levels at each of offsets_k (K) from the corner's temperature:
    (parameters, [levels at each offset])."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ngspice_run.write_spiceinit(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        front = pool.submit(frontend, folder, header, netlist)
        amplifier = pool.submit(ota, folder, header, netlist, vdd)
        params = constants(temperature)
        params.update(front.result())
        settled = pool.submit(settling, folder, header, netlist, vdd, vddd, dict(params))
        sides = pool.submit(frontend_levels, folder, header, netlist,
                            [temperature + offset for offset in offsets_k]) if offsets_k else None
        params.update(amplifier.result())
        params.update(settled.result())
        return params, sides.result() if sides else []
