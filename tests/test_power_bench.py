import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_run  # noqa: E402

spec = importlib.util.spec_from_file_location("run_power", ROOT / "bench" / "run_power.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("state, units, running", [("i", 1, 1), ("4i", 4, 1), ("gap", 1, 0)])
def test_each_state_deck_sets_its_units_and_clocks(state, units, running):
    lines = bench.deck_text("/run/header.spice", "/run/cells.spice", state, "", 5).splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'spice/pixtherm.sp'}" in lines
    params = [line for line in lines if line.startswith(".param") and "units=" in line]
    assert len(params) == 1 and f"units={units} running={running}" in params[0]
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_the_transient_ends_with_its_window():
    lines = bench.deck_text("h", "c", "gap", "vntol=1e-6", 2).splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(bench.WINDOW[1], rel=1e-6)
    assert tran.split()[-1] == "2n"
    assert ".options vntol=1e-6" in lines
    meas = next(line for line in lines if line.startswith("meas "))
    assert f"from={bench.WINDOW[0]:.9g}" in meas and f"to={bench.WINDOW[1]:.9g}" in meas


def test_the_weights_are_a_conversions_cycles():
    assert sum(bench.WEIGHTS.values()) == 32640
    assert bench.WEIGHTS["i"] == bench.WEIGHTS["4i"] == 5 * 3200


class FakeRun:
    """Stands in for ngspice_run.Run: gives up on the first tries, then prints a power."""

    outcomes = []

    def __init__(self, folder, name, text):
        self.name = name
        self.outcome = FakeRun.outcomes.pop(0)

    def finish(self):
        if self.outcome is None:
            raise ngspice_run.SimulationError("gave up")
        return f"power_uw = {self.outcome}\n", 1.0


def test_a_stopped_state_runs_again_with_the_next_options(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.ngspice_run, "Run", FakeRun)
    FakeRun.outcomes = [None, None, 49.8]
    first = FakeRun(tmp_path, "power_gap_try1", "")
    assert bench.finish_state(tmp_path, "h", "c", "gap", first) == (49.8, 2)


def test_a_state_that_stops_in_every_try_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.ngspice_run, "Run", FakeRun)
    FakeRun.outcomes = [None] * len(bench.TRIES)
    first = FakeRun(tmp_path, "power_i_try1", "")
    with pytest.raises(bench.BenchError):
        bench.finish_state(tmp_path, "h", "c", "i", first)


def test_a_missing_or_negative_power_fails():
    with pytest.raises(bench.BenchError):
        bench.state_uw("no figure here\n", "power_i_try1")
    with pytest.raises(bench.BenchError):
        bench.state_uw("power_uw = -3.0\n", "power_i_try1")
