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


def test_codes_rise_with_temperature():
    # 120 uV/K over 0.3 V at 16000 cycles a phase is 6.4 codes a kelvin
    cold, hot = trim_bench.code_at(CASES, 0.0), trim_bench.code_at(CASES, 65.0)
    assert hot - cold == pytest.approx(65 * 6.4, abs=2)
    assert cold == pytest.approx(16000 * 120e-6 * 273.15 / 0.3, abs=2)


def test_temperature_without_its_files_fails():
    with pytest.raises(DataError):
        trim_bench.slot_inputs(CASES, 1, 31.0)


def test_file_of_two_points_fails(tmp_path):
    for state in trim_bench.STATES:
        text = (CASES / f"trim_1{state}_30.txt").read_text()
        (tmp_path / f"trim_1{state}_31.txt").write_text(text + text.splitlines()[1] + "\n")
    with pytest.raises(DataError):
        trim_bench.slot_inputs(tmp_path, 1, 31.0)


def test_deck_sets_each_state_at_each_temperature():
    text = trim_bench.deck("h", "n", [0.0, 30.0, 65.0], 3.3)
    assert text.count("\nop\n") == 30
    assert text.count("option temp=30") == 1
    assert "wrdata trim_25_65.txt v(col) v(rep)" in text
    # phase 2, state 5: every unit on but the fifth
    block = text.split("wrdata trim_24_65.txt")[1].split("wrdata trim_25_65.txt")[0]
    assert "alter von5 dc = 0" in block and "alter voff5 dc = 3.3" in block
    assert "alter von1 dc = 3.3" in block and "alter voff1 dc = 0" in block


def test_missing_state_fails(tmp_path):
    with pytest.raises(DataError):
        trim_bench.slot_inputs(tmp_path, 1, 30.0)
