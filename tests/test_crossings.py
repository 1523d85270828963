import pathlib
import shutil
import subprocess
import sys

import crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "scripts" / "crossings.py"


def run(folder, corners, benches):
    command = [sys.executable, str(SCRIPT), str(folder), "--corners", *corners, "--benches", *benches]
    return subprocess.run(command, capture_output=True, text=True)


def row(text, label):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.split("  ") if cell.strip()]
        if len(cells) > 1 and cells[1] == label:
            return cells[2:]
    raise AssertionError(f"no row {label}")


def test_table_is_a_simple_table_with_a_header():
    result = run(CASES, ["typ", "slow_cold"], ["ota"])
    lines = result.stdout.splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert set(lines[0]) == {"=", " "}
    assert lines[1].split() == ["block", "figure", "typ", "slow_cold"]


def test_each_corner_in_its_own_column():
    result = run(CASES, ["typ", "slow_cold"], ["ota"])
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "least phase margin (deg)") == ["74.5", "69.2"]
    assert row(result.stdout, "DC gain (dB)") == ["97.2", "91.7"]


def test_corner_order_follows_the_arguments():
    result = run(CASES, ["slow_cold", "typ"], ["ota"])
    assert row(result.stdout, "least phase margin (deg)") == ["69.2", "74.5"]


def test_several_values_give_their_span_in_either_order():
    assert crossings.cell([0.5, -0.2]) == "-0.2 to 0.5"
    assert crossings.cell([-0.2, 0.5]) == "-0.2 to 0.5"
    assert crossings.cell([7.217]) == "7.22"


def test_bench_left_out_is_marked_not_run():
    result = run(CASES, ["typ"], ["ota"])
    assert row(result.stdout, "trip point (mV)") == ["not run"]
    assert row(result.stdout, "strobe after phi2 (ns)") == ["not run"]


def test_ngspice_print_and_meas_lines_are_read():
    result = run(CASES, ["typ"], ["comparator"])
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "trip point (mV)") == ["6.1"]
    assert row(result.stdout, "decision at 1 mV (ns)") == ["1.29"]


def test_unparsed_figure_fails():
    result = run(CASES, ["typ", "slow_cold"], ["comparator"])
    assert result.returncode == 1
    assert row(result.stdout, "decision at 1 mV (ns)") == ["1.29", "no figure"]
    assert "decision at 1 mV (ns) at slow_cold printed no figure" in result.stderr


def test_missing_run_folder_of_a_bench_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "out")
    shutil.rmtree(tmp_path / "out" / "spec" / "comparator" / "typ")
    result = run(tmp_path / "out", ["typ"], ["ota", "comparator"])
    assert result.returncode == 1
    assert row(result.stdout, "trip point (mV)") == ["no figure"]


def test_corner_that_was_not_run_fails():
    result = run(CASES, ["typ", "fast_cold"], ["ota"])
    assert result.returncode == 1
    assert row(result.stdout, "least phase margin (deg)") == ["74.5", "no figure"]


def test_folder_without_runs_fails(tmp_path):
    result = run(tmp_path, ["typ"], ["ota"])
    assert result.returncode == 2
    assert result.stdout == ""


def test_unknown_bench_fails():
    result = run(CASES, ["typ"], ["ota", "chain"])
    assert result.returncode == 2
    assert "chain" in result.stderr


def test_level_shifter_edges_are_read_from_the_deck_log():
    result = run(CASES, ["typ"], ["level_up"])
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "clock shifter rising delay (ns)") == ["0.359"]
    assert row(result.stdout, "clock shifter falling delay (ns)") == ["0.962"]


def test_level_shifter_that_never_switched_fails():
    result = run(CASES, ["typ", "slow_cold"], ["level_up"])
    assert result.returncode == 1
    assert row(result.stdout, "clock shifter rising delay (ns)") == ["0.359", "no figure"]
    assert "clock shifter falling delay (ns) at slow_cold printed no figure" in result.stderr


def test_a_rows_conditions_in_the_folder_name_are_read(tmp_path):
    for name in ("typ_vddd_0.95", "slow_cold", "slow_cold_bcs", "slow_cold_bcs_vddd_0.95"):
        (tmp_path / "spec" / "level_up" / name).mkdir(parents=True)
    (tmp_path / "spec" / "level_up" / "typ_vddd_0.95" / "run.log").write_text("rise_ns = 0.5\n")
    found = [pathlib.Path(path).name for path in crossings.run_folders(tmp_path, "level_up", "typ")]
    assert found == ["typ_vddd_0.95"]
    assert crossings.bench_figures(tmp_path, "level_up", "typ") == {"rise_ns": [0.5]}
    found = [pathlib.Path(path).name for path in crossings.run_folders(tmp_path, "level_up", "slow_cold")]
    assert found == ["slow_cold"]
    found = [pathlib.Path(path).name for path in crossings.run_folders(tmp_path, "level_up", "slow_cold_bcs")]
    assert found == ["slow_cold_bcs", "slow_cold_bcs_vddd_0.95"]
