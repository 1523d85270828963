import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("run_timing", ROOT / "bench" / "run_timing.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
PERIOD = bench.PERIOD


def test_deck_takes_the_models_cells_and_absolute_includes():
    lines = bench.deck_text("/run/header.spice", "/run/cells.spice", "").splitlines()
    assert lines[0] == (ROOT / "bench" / "timing.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'spice/pixtherm.sp'}" in lines
    assert not any(line.startswith(".include spice/") for line in lines)
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_a_later_piece_shifts_its_sources_and_starts_from_the_node_voltages():
    start = 3.75 * PERIOD
    lines = bench.deck_text("h", "c", "rshunt=1e9", start, [".ic v(col)=0.95"]).splitlines()
    assert any(line.startswith(".param") and f"start={start:.9g}" in line for line in lines)
    assert ".ic v(col)=0.95" in lines and ".options rshunt=1e9" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(bench.STOP - start, rel=1e-6)


def test_cut_is_the_last_quarter_period_before_a_falling_edge():
    # a stop 2 ns after the falling edge at 10 periods keeps 9.75, just before it 8.75
    assert bench.cut_point(0.0, 10 * PERIOD + 4e-9) == pytest.approx(9.75 * PERIOD)
    assert bench.cut_point(0.0, 9.75 * PERIOD + 0.5e-9) == pytest.approx(8.75 * PERIOD)
    # nothing before the integrator's reset has ended, nor before the piece's own start
    assert bench.cut_point(0.0, 2.5 * PERIOD) is None
    assert bench.cut_point(3.75 * PERIOD, 4.5 * PERIOD) is None
    assert bench.cut_point(3.75 * PERIOD, 5.1 * PERIOD) == pytest.approx(4.75 * PERIOD)


def test_node_voltages_skip_the_bench_sources():
    values = {"time": [0, 1], "v(col)": [0.9, 0.95], "v(clk_s)": [0, 1.2], "v(run_d)": [1.2, 1.2],
              "v(vdda)": [3.3, 3.3], "i(vsupply_a)": [1e-6, 1e-6]}
    kinds = {"time": "time", "v(col)": "voltage", "v(clk_s)": "voltage", "v(run_d)": "voltage",
             "v(vdda)": "voltage", "i(vsupply_a)": "current"}
    assert bench.ic_lines(values, kinds, 1) == [".ic v(col)=0.95"]


def test_pieces_join_where_the_next_starts():
    first = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(x)": np.array([0.0, 1.0, 2.0, 3.0])}
    second = {"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([2.0, 4.0, 5.0])}
    names, rows = bench.join([(0.0, first), (2.0, second)])
    assert names == ["time", "v(x)"]
    assert rows[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert rows[:, 1].tolist() == [0.0, 1.0, 2.0, 4.0, 5.0]


def test_pieces_of_other_vectors_fail():
    with pytest.raises(bench.BenchError):
        bench.join([(0.0, {"time": np.array([0.0]), "v(x)": np.array([1.0])}),
                    (1.0, {"time": np.array([0.0]), "v(y)": np.array([1.0])})])
