import importlib.util
import pathlib
import shutil
import subprocess
import time

import pytest

import ngspice_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULE = ROOT / "tests" / "cases" / "cosim" / "inverter.sv"

spec = importlib.util.spec_from_file_location("run_chain", ROOT / "bench" / "run_chain.py")
chain_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_bench)


def deck(model_line):
    return "\n".join([
        "inverter co-simulated",
        "vin in 0 pulse(0 1.2 10n 1n 1n 20n 40n)",
        "ain [in] [din] bridge_in",
        ".model bridge_in adc_bridge in_low=0.6 in_high=0.6",
        "agate [din] [dout] inverter",
        model_line,
        "aout [dout] [out] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high=1.2",
        "rload out 0 1k",
        ".control",
        "tran 0.1n 80n",
        "meas tran high_in find v(out) at=20n",
        "meas tran low_in find v(out) at=35n",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture
def folders(tmp_path):
    """A compiled module and a run folder below a folder whose name holds capitals."""
    if shutil.which("iverilog") is None or shutil.which("ngspice") is None:
        pytest.fail("iverilog and ngspice are needed")
    top = tmp_path / "CheckoutWithCapitals" / "Build"
    run = top / "run"
    run.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(top / "inverter"), str(MODULE)], check=True)
    return top / "inverter", run


def test_cosimulation_runs_below_a_folder_with_capitals(folders):
    compiled, run = folders
    log, _ = ngspice_run.run(run, "inverter", deck(chain_bench.cosimulator_model("inverter", compiled, run)))
    figures = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
               for line in log.splitlines() if line.strip().startswith(("high_in", "low_in"))}
    assert figures["high_in"] == pytest.approx(0.0, abs=0.01)
    assert figures["low_in"] == pytest.approx(1.2, abs=0.01)


def test_a_cosimulator_that_does_not_start_fails_at_once(folders):
    compiled, run = folders
    absolute = f'.model inverter d_cosim simulation="ivlng" sim_args=["{compiled}"]'
    started = time.monotonic()
    with pytest.raises(ngspice_run.SimulationError, match="co-simulator"):
        ngspice_run.run(run, "absolute", deck(absolute).replace("tran 0.1n 80n", "tran 0.1n 100m"))
    # the run is stopped on the loader's message, long before its 100 ms of transient end
    assert time.monotonic() - started < 60


def test_a_path_with_capitals_from_the_run_folder_is_refused(tmp_path):
    with pytest.raises(chain_bench.BenchError, match="capital"):
        chain_bench.cosimulator_model("controller", tmp_path / "Build" / "controller", tmp_path / "run")
