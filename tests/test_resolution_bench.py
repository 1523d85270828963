import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("run_resolution", ROOT / "bench" / "run_resolution.py")
resolution_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resolution_bench)


def test_slope_of_codes_over_five_temperatures():
    temperatures = [-10.0, -5.0, 0.0, 5.0, 10.0]
    codes = [2000 + 6.2 * temperature for temperature in temperatures]
    assert resolution_bench.fitted_slope(temperatures, codes) == pytest.approx(6.2)


def test_slope_fits_through_whole_codes_in_any_order():
    temperatures = [0.0, -10.0, 10.0, 5.0, -5.0]
    codes = [1822, 1760, 1884, 1853, 1791]
    assert resolution_bench.fitted_slope(temperatures, codes) == pytest.approx(6.2, abs=0.01)
    reordered = resolution_bench.fitted_slope(temperatures[::-1], codes[::-1])
    assert reordered == pytest.approx(resolution_bench.fitted_slope(temperatures, codes))


def test_slope_needs_five_temperatures_a_rising_code_and_pairs():
    with pytest.raises(resolution_bench.BenchError):
        resolution_bench.fitted_slope([0.0, 5.0, 5.0, 10.0, 10.0], [1, 2, 3, 4, 5])
    with pytest.raises(resolution_bench.BenchError):
        resolution_bench.fitted_slope([-10.0, -5.0, 0.0, 5.0, 10.0], [5, 4, 3, 2, 1])
    with pytest.raises(resolution_bench.BenchError):
        resolution_bench.fitted_slope([-10.0, -5.0, 0.0, 5.0, 10.0], [1, 2, 3, 4])
    with pytest.raises(resolution_bench.BenchError):
        resolution_bench.fitted_slope([-10.0, -5.0, 0.0, 5.0, 10.0], [1, 2, float("nan"), 4, 5])
