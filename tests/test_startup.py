import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import startup  # noqa: E402

SCRIPT = ROOT / "scripts" / "startup.py"
CASES = ROOT / "tests" / "cases" / "startup"
UNIT = 50e-9
# dead_start.txt rises through 25 nA between 20 nA at 10 us and 30 nA at 11 us
DEAD_DELAY = 10.5


def ramp(end, stop, points=5001):
    time = np.linspace(0, stop, points)
    supply = np.clip(time / end, 0, 1) * 3.3
    return time, supply


def rising(time, start, tau=2e-6):
    """Zero until start, then an exponential rise to the unit current."""
    return UNIT * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def test_crossing_after_the_ramp():
    time, supply = ramp(1e-6, 500e-6)
    current = rising(time, 10e-6)
    # half the unit current is reached tau ln 2 after the start
    expected = 10 + 2 * np.log(2) - 1
    assert startup.startup_delay(time, current, 1e-6, UNIT) == pytest.approx(expected, abs=0.05)


def test_ramp_end_is_found():
    time, supply = ramp(40e-6, 500e-6)
    assert startup.ramp_end(time, supply) == pytest.approx(40e-6, abs=0.2e-6)


def test_crossing_during_the_ramp_counts_as_zero():
    time, supply = ramp(100e-6, 600e-6)
    assert startup.startup_delay(time, rising(time, 50e-6), 100e-6, UNIT) == 0


def test_last_crossing_counts():
    time, supply = ramp(1e-6, 500e-6)
    current = rising(time, 5e-6)
    current[(time > 20e-6) & (time < 60e-6)] = 1e-9
    current[time >= 60e-6] = rising(time[time >= 60e-6], 60e-6)
    expected = 60 + 2 * np.log(2) - 1
    assert startup.startup_delay(time, current, 1e-6, UNIT) == pytest.approx(expected, abs=0.05)


def test_never_crossing_fails():
    time, supply = ramp(1e-6, 500e-6)
    assert startup.startup_delay(time, 0.3 * rising(time, 5e-6), 1e-6, UNIT) == pytest.approx(500)


def test_kicked_then_decaying_fails():
    time, supply = ramp(1e-6, 500e-6)
    current = UNIT * np.exp(-np.clip(time - 2e-6, 0, None) / 100e-6) * (time > 2e-6)
    assert startup.startup_delay(time, current, 1e-6, UNIT) == pytest.approx(500)


def test_slow_drift_outside_the_band_fails():
    time, supply = ramp(1e-6, 500e-6)
    current = rising(time, 5e-6) * (1 - 0.4 * time / time[-1])
    assert startup.startup_delay(time, current, 1e-6, UNIT) == pytest.approx(500)


def test_zero_operating_point_fails():
    time, supply = ramp(1e-6, 500e-6)
    assert startup.startup_delay(time, rising(time, 5e-6), 1e-6, 1e-12) == pytest.approx(500)


def test_dead_start_counts_from_zero():
    time = np.linspace(0, 500e-6, 5001)
    assert startup.startup_delay(time, rising(time, 20e-6), 0.0, UNIT) == pytest.approx(
        20 + 2 * np.log(2), abs=0.05)


def test_line_pulse_alone_fails():
    # the followers charge the replica reservoir through the ammeter while the sinks are off
    time = np.linspace(0, 500e-6, 5001)
    current = 0.8 * UNIT * np.exp(-time / 2e-6) * (time > 0)
    assert startup.startup_delay(time, current, 0.0, UNIT) == pytest.approx(500)


def write(folder, name, time, supply, current):
    with open(folder / f"startup_{name}.txt", "w") as handle:
        handle.write(" time v(vdda) i(vrep)\n")
        for row in zip(time, supply, current):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def dead(folder, case="dead_start.txt"):
    shutil.copy(CASES / case, folder / "startup_dead.txt")


def ramps(folder, fast_start=5e-6, slow_start=5.01e-3):
    (folder / "startup_op.txt").write_text(" vdda i(vrep)\n 3.3 5e-08\n")
    time, supply = ramp(1e-6, 500e-6)
    write(folder, "fast", time, supply, rising(time, fast_start))
    time, supply = ramp(5e-3, 5.5e-3)
    write(folder, "slow", time, supply, rising(time, slow_start))


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("fast_start, slow_start", [(30e-6, 5.01e-3), (5e-6, 5.05e-3), (5e-6, 5.005e-3)])
def test_worst_run_is_reported_in_any_order(tmp_path, fast_start, slow_start):
    ramps(tmp_path, fast_start, slow_start)
    dead(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    fast = fast_start * 1e6 + 2 * np.log(2) - 1
    slow = slow_start * 1e6 + 2 * np.log(2) - 5000
    assert figures["fast_ramp_delay_us"] == pytest.approx(fast, abs=0.1)
    assert figures["slow_ramp_delay_us"] == pytest.approx(slow, abs=1)
    assert figures["dead_state_delay_us"] == pytest.approx(DEAD_DELAY, abs=1e-6)
    assert figures["delay_us"] == pytest.approx(max(fast, slow, DEAD_DELAY), abs=1)


def test_missing_ramp_fails(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" vdda i(vrep)\n 3.3 5e-08\n")
    time, supply = ramp(1e-6, 500e-6)
    write(tmp_path, "fast", time, supply, rising(time, 5e-6))
    dead(tmp_path)
    code, figures = run(tmp_path)
    assert code != 0
    assert "delay_us" not in figures


def test_missing_dead_state_fails(tmp_path):
    ramps(tmp_path)
    code, figures = run(tmp_path)
    assert code != 0
    assert "delay_us" not in figures


@pytest.mark.parametrize("case", ["dead_not_dead.txt", "dead_ramping.txt"])
def test_dead_state_that_is_not_dead_at_full_supply_fails(tmp_path, case):
    ramps(tmp_path)
    dead(tmp_path, case)
    code, figures = run(tmp_path)
    assert code != 0
    assert "delay_us" not in figures


def test_garbled_dead_state_fails(tmp_path):
    ramps(tmp_path)
    dead(tmp_path, "dead_garbled.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert "delay_us" not in figures


def test_garbled_operating_point_fails(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" vdda i(vrep)\n 3.3 5e-0x8\n")
    time, supply = ramp(1e-6, 500e-6)
    write(tmp_path, "fast", time, supply, rising(time, 5e-6))
    write(tmp_path, "slow", time, supply, rising(time, 5e-6))
    dead(tmp_path)
    code, figures = run(tmp_path)
    assert code != 0
    assert "delay_us" not in figures


def test_supply_at_the_start_is_reported(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" vdda i(vrep)\n 3.3 5e-08\n")
    time, supply = ramp(1e-6, 500e-6)
    write(tmp_path, "fast", time, supply, rising(time, 5e-6))
    time, supply = ramp(5e-3, 5.5e-3, points=55001)
    write(tmp_path, "slow", time, supply, rising(time, 2.5e-3))
    dead(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["slow_ramp_delay_us"] == 0
    assert figures["slow_ramp_start_v"] == pytest.approx(3.3 * (2.5e-3 + 2e-6 * np.log(2)) / 5e-3, abs=2e-3)
