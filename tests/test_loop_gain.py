import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop_gain"
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402

FREQUENCY = np.logspace(1, 9, 321)


def poles(gain, *corners):
    s = 1j * FREQUENCY
    response = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        response /= 1 + s / corner
    return response


def crossing_at(crossover, *corners):
    """Gain that puts |T| = 1 exactly at crossover, and the margin there."""
    gain = math.prod(math.hypot(1, crossover / corner) for corner in corners)
    margin = 180 - sum(math.degrees(math.atan(crossover / corner)) for corner in corners)
    return gain, margin


def write_table(path, phi2, phi1, reset, ota, high=None, low=None):
    """The deck's table; the held outputs' gains default to the gain at vcm."""
    high = ota if high is None else high
    low = ota if low is None else low
    columns = {"frequency": FREQUENCY}
    for name, values in (("t2", phi2), ("t1", phi1), ("tr", reset), ("a2", ota), ("a2high", high),
                         ("a2low", low)):
        columns[name + "re"] = values.real
        columns[name + "im"] = values.imag
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "loop_gain.py"), str(folder)],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def three_states(folder, margins_at):
    loops = []
    for crossover, second in margins_at:
        gain, margin = crossing_at(crossover, 100.0, second)
        loops.append((poles(gain, 100.0, second), margin, crossover))
    ota = poles(1e4, 1e3)
    write_table(folder / "loop_gain.txt", loops[0][0], loops[1][0], loops[2][0], ota)
    return loops


def test_two_pole_margin(tmp_path):
    loops = three_states(tmp_path, [(2e6, 2e6), (3e6, 4e6), (5e6, 2.5e7)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_phi2_deg"] == pytest.approx(loops[0][1], abs=0.3)
    assert figures["pm_phi2_deg"] == pytest.approx(45.0, abs=0.3)
    assert figures["ugf_phi2_mhz"] == pytest.approx(2.0, rel=0.01)
    assert figures["ugf_mhz"] == pytest.approx(2.0, rel=0.01)
    assert figures["pm_reset_deg"] == pytest.approx(loops[2][1], abs=0.3)
    assert figures["ugf_reset_mhz"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_least_margin_is_the_figure(tmp_path, worst):
    states = [(2e6, 2e7), (2e6, 2e7), (2e6, 2e7)]
    states[worst] = (2e6, 2.5e6)
    loops = three_states(tmp_path, states)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(loops[worst][1], abs=0.3)
    assert figures["phase_margin_deg"] < 60 < min(
        loop[1] for i, loop in enumerate(loops) if i != worst)


def test_negative_margin_is_not_wrapped(tmp_path):
    corner = 1e6
    crossover = 3e6
    gain = math.hypot(1, crossover / corner) ** 3
    expected = 180 - 3 * math.degrees(math.atan(crossover / corner))
    unstable = poles(gain, corner, corner, corner)
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    write_table(tmp_path / "loop_gain.txt", stable, unstable, stable, poles(1e4, 1e3))
    code, figures = run(tmp_path)
    assert code == 0
    assert expected < 0
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


def test_ota_gain_and_bandwidth(tmp_path):
    three_states(tmp_path, [(2e6, 2e7)] * 3)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(10.0, rel=0.01)


def test_gain_at_each_output_level(tmp_path):
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    write_table(tmp_path / "loop_gain.txt", stable, stable, stable, poles(1e4, 1e3),
                high=poles(10 ** 3.5, 1e3), low=poles(10 ** 4.5, 1e3))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gain_vcm_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["gain_high_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["dc_gain_db"] == figures["gain_vcm_db"]


@pytest.mark.parametrize("held", ["high", "low"])
def test_held_gain_below_one_fails(tmp_path, held):
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    gains = {"high": poles(1e4, 1e3), "low": poles(1e4, 1e3)}
    gains[held] = poles(0.5, 1e3)
    write_table(tmp_path / "loop_gain.txt", stable, stable, stable, poles(1e4, 1e3), **gains)
    code, figures = run(tmp_path)
    assert code != 0
    assert "gain_high_db" not in figures and "gain_low_db" not in figures
    assert figures["phase_margin_deg"] < 60


def test_no_held_columns_fails(tmp_path):
    (tmp_path / "loop_gain.txt").write_text((CASES / "no_held_columns.txt").read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60


def test_no_held_columns_fails_for_that_reason(tmp_path):
    table = loop_gain.read_table(CASES / "no_held_columns.txt")
    with pytest.raises(loop_gain.MeasureError, match="a2high"):
        loop_gain.measure(table)
    table["a2highre"] = table["a2re"]
    table["a2highim"] = table["a2im"]
    table["a2lowre"] = table["a2re"]
    table["a2lowim"] = table["a2im"]
    assert loop_gain.measure(table)["gain_vcm_db"] > 0


def test_no_crossover_fails(tmp_path):
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    flat = np.full(FREQUENCY.shape, 5.0, dtype=complex)
    write_table(tmp_path / "loop_gain.txt", stable, stable, flat, poles(1e4, 1e3))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60


def test_no_gain_fails(tmp_path):
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    write_table(tmp_path / "loop_gain.txt", stable * 1e-9, stable, stable, poles(1e4, 1e3))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60


def test_positive_feedback_fails(tmp_path):
    stable = poles(*crossing_at(2e6, 100.0, 2e7)[:1], 100.0, 2e7)
    write_table(tmp_path / "loop_gain.txt", stable, -stable, stable, poles(1e4, 1e3))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60


@pytest.mark.parametrize("case", ["garbled.txt", "missing_column.txt", "not_numbers.txt", "empty.txt"])
def test_bad_input_fails(tmp_path, case):
    (tmp_path / "loop_gain.txt").write_text((CASES / case).read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["phase_margin_deg"] < 60
