import importlib.util
import pathlib

import pytest

from wrdata import DataError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"

spec = importlib.util.spec_from_file_location("run_trim", ROOT / "bench" / "run_trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def test_levels_of_each_phase():
    levels = trim_bench.levels(CASES, 30.0)
    assert levels[:5] == pytest.approx([0.005] * 5, abs=1e-9)
    assert levels[5:] == pytest.approx([0.005 - 120e-6 * 303.15] * 5, abs=1e-9)


def test_trim_points_are_read_from_their_one_sweep():
    assert trim_bench.levels(CASES, 0.0)[5:] == pytest.approx([0.872222 - 0.9] * 5, abs=1e-9)
    assert trim_bench.levels(CASES, 65.0)[5:] == pytest.approx([0.864422 - 0.9] * 5, abs=1e-9)
    assert trim_bench.levels(CASES, 65.0)[:5] == pytest.approx([0.005] * 5, abs=1e-9)


def test_trim_points_in_the_wrong_order_fail(tmp_path):
    rows = [f"{temperature} 0.9 0.9" for _ in range(10) for temperature in (65, 0)]
    (tmp_path / "trim_points.txt").write_text("temp-sweep v(col) v(rep)\n" + "\n".join(rows) + "\n")
    with pytest.raises(DataError):
        trim_bench.levels(tmp_path, 0.0)


def test_codes_rise_with_temperature(tmp_path):
    # 120 uV/K over 0.3 V at 16000 cycles a phase is 6.4 codes a kelvin, through the model's quantizer
    cold, hot = trim_bench.code_at(CASES, 0.0, tmp_path), trim_bench.code_at(CASES, 65.0, tmp_path)
    assert hot - cold == pytest.approx(65 * 6.4, abs=2)
    assert cold == pytest.approx(16000 * 120e-6 * 273.15 / 0.3, abs=2)


def test_temperature_without_its_files_fails(tmp_path):
    with pytest.raises(DataError):
        trim_bench.levels(CASES, 31.0)
    with pytest.raises(DataError):
        trim_bench.levels(tmp_path, 0.0)


def test_states_are_read_in_their_order(tmp_path):
    rows = [f"{state} {0.9 + 0.001 * state} 0.9" for state in range(10)]
    (tmp_path / "trim_30.txt").write_text("v-sweep v(col) v(rep)\n" + "\n".join(rows) + "\n")
    assert trim_bench.levels(tmp_path, 30.0) == pytest.approx([0.001 * state for state in range(10)])


def test_sweep_short_of_a_state_fails(tmp_path):
    rows = [f"{state} 0.9 0.9" for state in range(9)]
    (tmp_path / "trim_30.txt").write_text("v-sweep v(col) v(rep)\n" + "\n".join(rows) + "\n")
    with pytest.raises(DataError):
        trim_bench.levels(tmp_path, 30.0)


def test_deck_sweeps_the_trim_points_inside_each_state_and_the_row_apart():
    text = trim_bench.deck("h", "n", 30.0)
    assert "dc temp 0 65 65 vstate 0 9 1" in text
    assert text.count("dc vstate 0 9 1") == 1
    assert text.count("option temp=30") == 1
    assert "wrdata trim_30.txt v(col) v(rep)" in text
    assert "option temp" not in trim_bench.deck("h", "n", 65.0)
