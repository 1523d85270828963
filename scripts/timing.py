"""Clock-path margins and phi2 settling of the analog top, from the timing bench's transient."""

import os
import sys

import numpy as np

from wrdata import DataError, column, figure, read_table, run_folder

# cycles after the integrator's reset that are left out while the loop finds its level
SKIPPED_CYCLES = 2
# least comparator input whose decision is timed; smaller ones may resolve into phi1, where
# the bit only moves cfb's left plate while its right plate is on vcm
MIN_INPUT = 10e-3
# the residual is read this long before phi2e falls through mid-rail
SETTLED_BEFORE = 1e-9
# integrator capacitors, nominal
CIN = 50e-15
CFB = 25e-15
CINT = 100e-15


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level upwards (rising) or downwards."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = signal[index], signal[index + 1]
    return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def next_after(times, moment):
    later = times[times > moment]
    return later[0] if later.size else None


def strobe_margins(phi2_falls, strobe_rises):
    """Delay from each fall of phi2 (late) to the next rise of the strobe."""
    margins = []
    for fall in phi2_falls:
        rise = next_after(strobe_rises, fall)
        if rise is None:
            raise DataError(f"no strobe after phi2 fell at {fall * 1e9:.1f} ns")
        margins.append(rise - fall)
    return np.array(margins)


def bit_margins(time, strobe_rises, phi1e_rises, decision, latch, level, inputs):
    """Time from the comparator's settled bit to the next rise of phi1e, one value a strobe
    whose input is at least MIN_INPUT; also the number of strobes left out for a smaller input.

    The bit has settled when the StrongARM's outputs differ by more than half the supply and
    the SR latch's outputs (bit and its complement) have made their last crossing of mid-rail
    after the strobe.
    """
    margins, small = [], 0
    decided = crossings(time, np.abs(decision), level, rising=True)
    latch_moves = np.sort(np.concatenate([crossings(time, signal, level, rising)
                                          for signal in latch for rising in (True, False)]))
    for strobe in strobe_rises:
        start = next_after(phi1e_rises, strobe)
        if start is None:
            continue
        if abs(np.interp(strobe, time, inputs)) < MIN_INPUT:
            small += 1
            continue
        decision_time = next_after(decided, strobe)
        if decision_time is None or decision_time > start + (start - strobe):
            raise DataError(f"the comparator did not decide after the strobe at {strobe * 1e9:.1f} ns")
        moves = latch_moves[(latch_moves > strobe) & (latch_moves < start + (start - strobe))]
        settled = max([decision_time] + list(moves))
        margins.append(start - settled)
    if not margins:
        raise DataError(f"no strobe with an input of {MIN_INPUT * 1e3:g} mV or more was followed by phi1e")
    return np.array(margins), small


def residuals(time, vg, vcm, out, phi2e_rises, phi2e_falls, phi1e_falls):
    """Fraction of each step of the virtual ground left when phi2e ends, with the step's sign.

    The step is the virtual ground's jump if the cycle's charge, Cint times the change of the
    voltage across Cint from the end of the last phi1 to the end of the next, were shared at
    once between the plates and Cint; what is left is vg less vcm a nanosecond before phi2e
    falls through mid-rail, ahead of the switches' own opening, whose charge moves the node. The voltage
    across Cint is read rather than the output alone, which the comparator's kickback moves
    while the plates are open.
    """
    results = []
    for rise in phi2e_rises:
        fall = next_after(phi2e_falls, rise)
        before = phi1e_falls[phi1e_falls < rise]
        after = next_after(phi1e_falls, rise)
        if fall is None or after is None or not before.size:
            continue
        across = out - vg
        change = float(np.interp(after, time, across) - np.interp(before[-1], time, across))
        step = -CINT * change / (CIN + CFB + CINT)
        if abs(step) < 1e-4:
            raise DataError(f"the output did not move in the cycle from {rise * 1e9:.1f} ns")
        end = fall - SETTLED_BEFORE
        left = float(np.interp(end, time, vg) - np.interp(end, time, vcm))
        results.append((step, left / step))
    if not results:
        raise DataError("no whole cycle of phi1 and phi2e")
    return results


def worst_by_sign(results, sign):
    fractions = [fraction for step, fraction in results if np.sign(step) == sign]
    if not fractions:
        return None
    return max(fractions, key=abs)


def main_in(folder):
    path = os.path.join(folder, "timing.txt")
    table = read_table(path)
    time = column(table, "time", path)
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time is not a rising series of points")
    level = float(np.median(column(table, "v(vdda)", path))) / 2

    run = column(table, "v(run)", path)
    run_rise = crossings(time, run, float(np.max(run)) / 2, rising=True)
    if run_rise.size != 1:
        raise DataError(f"{path}: run rose {run_rise.size} times, expected once")
    phi2_rises = crossings(time, column(table, "v(xdut.phi2)", path), level, rising=True)
    if phi2_rises.size <= SKIPPED_CYCLES + 1:
        raise DataError(f"{path}: phi2 ran {phi2_rises.size} times")
    begin = phi2_rises[SKIPPED_CYCLES] - 1e-9

    phi2_falls = crossings(time, column(table, "v(xdut.phi2)", path), level, rising=False)
    strobe_rises = crossings(time, column(table, "v(xdut.strobe)", path), level, rising=True)
    phi1e_rises = crossings(time, column(table, "v(xdut.phi1e)", path), level, rising=True)
    phi2e = column(table, "v(xdut.phi2e)", path)
    phi2e_rises = crossings(time, phi2e, level, rising=True)
    phi2e_falls = crossings(time, phi2e, level, rising=False)

    strobe = strobe_margins(phi2_falls[phi2_falls > begin], strobe_rises)
    decision = column(table, "v(xdut.xcomparator.outp)", path) - column(table, "v(xdut.xcomparator.outn)", path)
    latch = (column(table, "v(xdut.bith)", path), column(table, "v(xdut.bithb)", path))
    vcm = column(table, "v(xdut.vcm)", path)
    inputs = column(table, "v(xdut.intout)", path) - vcm
    bit, small = bit_margins(time, strobe_rises[strobe_rises > begin], phi1e_rises, decision, latch,
                             level, inputs)
    phi1e_falls = crossings(time, column(table, "v(xdut.phi1e)", path), level, rising=False)
    steps = residuals(time, column(table, "v(xdut.xintegrator.vg)", path), vcm,
                      column(table, "v(xdut.intout)", path), phi2e_rises[phi2e_rises > begin],
                      phi2e_falls, phi1e_falls)

    figure("strobe_after_phi2_ns", float(np.min(strobe)) * 1e9)
    figure("bit_before_phi1e_ns", float(np.min(bit)) * 1e9)
    figure("small_inputs", small)
    for name, sign in (("rise", 1), ("fall", -1)):
        worst = worst_by_sign(steps, sign)
        if worst is None:
            raise DataError(f"{path}: no step of the virtual ground to the {name}")
        figure(f"residual_{name}_pct", 100 * worst)
        figure("residual_pct", 100 * worst)
    figure("cycles", len(steps))


def main():
    main_in(run_folder())


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
