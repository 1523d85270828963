import importlib.util
import pathlib

import pytest

from wrdata import DataError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"

spec = importlib.util.spec_from_file_location("run_trim", ROOT / "bench" / "run_trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def test_slot_inputs_of_each_phase():
    first = trim_bench.slot_inputs(CASES, 1, 30.0)
    second = trim_bench.slot_inputs(CASES, 2, 30.0)
    assert first == pytest.approx([0.005] * 5, abs=1e-9)
    assert second == pytest.approx([0.005 - 120e-6 * 303.15] * 5, abs=1e-9)


def test_codes_rise_with_temperature(tmp_path):
    # 120 uV/K over 0.3 V at 16000 cycles a phase is 6.4 codes a kelvin, through the model's quantizer
    cold, hot = trim_bench.code_at(CASES, 0.0, tmp_path), trim_bench.code_at(CASES, 65.0, tmp_path)
    assert hot - cold == pytest.approx(65 * 6.4, abs=2)
    assert cold == pytest.approx(16000 * 120e-6 * 273.15 / 0.3, abs=2)


def test_temperature_without_its_files_fails():
    with pytest.raises(DataError):
        trim_bench.slot_inputs(CASES, 1, 31.0)


def test_states_are_read_in_their_order(tmp_path):
    rows = [f"{state} {0.9 + 0.001 * state} 0.9" for state in range(10)]
    (tmp_path / "trim_30.txt").write_text("v-sweep v(col) v(rep)\n" + "\n".join(rows) + "\n")
    assert trim_bench.slot_inputs(tmp_path, 1, 30.0) == pytest.approx([0.000, 0.001, 0.002, 0.003, 0.004])
    assert trim_bench.slot_inputs(tmp_path, 2, 30.0) == pytest.approx([0.005, 0.006, 0.007, 0.008, 0.009])


def test_sweep_short_of_a_state_fails(tmp_path):
    rows = [f"{state} 0.9 0.9" for state in range(9)]
    (tmp_path / "trim_30.txt").write_text("v-sweep v(col) v(rep)\n" + "\n".join(rows) + "\n")
    with pytest.raises(DataError):
        trim_bench.slot_inputs(tmp_path, 1, 30.0)


def test_deck_sweeps_the_states_at_each_temperature():
    text = trim_bench.deck("h", "n", [0.0, 30.0, 65.0])
    assert text.count("dc vstate 0 9 1") == 3
    assert text.count("option temp=30") == 1
    assert "wrdata trim_65.txt v(col) v(rep)" in text
