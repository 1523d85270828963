"""Start-up delay of the self-biased reference after a supply ramp and from the dead state."""

import os
import sys

import numpy as np

from wrdata import DataError, column, figure, read_table, run_folder

HALF_UNIT = 25e-9    # half the nominal 50 nA unit current
BAND = 0.10          # settled: within 10 % of the operating point
HOLD = 100e-6        # and so for at least this long before the window ends
DEAD = 0.01          # a dead start has at most this share of the operating current at t = 0


def ramp_end(time, supply):
    """First time at which the supply reaches its final value."""
    final = supply[-1]
    if final <= 0:
        raise DataError("the supply never rises")
    return float(time[np.argmax(supply >= final * (1 - 1e-5))])


def last_rise(time, current):
    """Time of the last upward crossing of half the unit current, or None."""
    above = current >= HALF_UNIT
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        return None
    k = rises[-1]
    return time[k] + (HALF_UNIT - current[k]) * (time[k + 1] - time[k]) / (current[k + 1] - current[k])


def startup_delay(time, current, end_of_ramp, operating_point):
    """Delay in us from the ramp's end to the last upward crossing of half the unit current.

    A current that never crosses, falls back or does not settle within BAND of the
    operating point for the last HOLD of the window gets the window's length, which
    fails any sensible limit.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    failed = time[-1] * 1e6
    if operating_point < HALF_UNIT:
        return failed
    if current[-1] < HALF_UNIT:
        return failed
    crossing = last_rise(time, current)
    if crossing is None:
        return failed

    outside = np.abs(current - operating_point) > BAND * operating_point
    if outside[-1]:
        return failed
    settled_from = time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]
    if settled_from > time[-1] - HOLD:
        return failed
    return max(0.0, crossing - end_of_ramp) * 1e6


def read_run(folder, name):
    path = os.path.join(folder, f"startup_{name}.txt")
    table = read_table(path)
    time = column(table, "time", path)
    supply = column(table, "v(vdda)", path)
    current = column(table, "i(vrep)", path)
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time is not a rising series of points")
    return path, time, supply, current


def ramp_figure(folder, name, operating_point):
    _, time, supply, current = read_run(folder, name)
    delay = startup_delay(time, current, ramp_end(time, supply), operating_point)
    crossing = last_rise(time, current)
    start = float(np.interp(crossing, time, supply)) if crossing is not None else 0.0
    return delay, start


def dead_state_figure(folder, operating_point):
    """Delay from t = 0 of the start from the dead state at full supply."""
    path, time, supply, current = read_run(folder, "dead")
    if ramp_end(time, supply) > time[0]:
        raise DataError(f"{path}: the supply is not at its full value at t = 0")
    if abs(current[0]) > DEAD * abs(operating_point):
        raise DataError(f"{path}: {current[0] * 1e9:.3g} nA at t = 0, so the run did not start dead")
    return startup_delay(time, current, time[0], operating_point)


def main():
    folder = run_folder()
    path = os.path.join(folder, "startup_op.txt")
    operating = column(read_table(path), "i(vrep)", path)
    if operating.size != 1:
        raise DataError(f"{path}: expected one operating point")
    fast, _ = ramp_figure(folder, "fast", operating[0])
    slow, start = ramp_figure(folder, "slow", operating[0])
    dead = dead_state_figure(folder, operating[0])
    figure("unit_current_na", operating[0] * 1e9)
    figure("fast_ramp_delay_us", fast)
    figure("slow_ramp_delay_us", slow)
    figure("slow_ramp_start_v", start)
    figure("dead_state_delay_us", dead)
    figure("delay_us", max(fast, slow, dead))


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
