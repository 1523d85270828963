import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "bench" / "run_logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """case 1 pass (0 failed checks): full conversion
case 3 fail (2 failed checks): slot 4095
  check failed at cycle 12: ones1 4095, counted 20475
  check failed at cycle 12: code 3, counted 0
model: a line of its own
failures = 2
"""


def test_testbench_output_gives_its_total_and_lines():
    failures, lines = logic.parse_testbench(GOOD, ("1", "3"))
    assert failures == 2
    assert lines[0].startswith("case 1 pass")
    assert len(lines) == 4
    assert not any("model" in line for line in lines)


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 2\n", ""),
    GOOD.replace("failures = 2", "failures = two"),
    GOOD + "failures = 2\n",
    GOOD.replace("case 3 fail (2 failed checks)", "case 3 fail (2 failed check)"),
    GOOD.replace("case 3 fail", "case 3 pass"),
    GOOD.replace("case 1 pass (0", "case 1 fail (0"),
    GOOD.replace("failures = 2", "failures = 1"),
    GOOD + "case 1 pass (0 failed checks): again\n",
    "",
])
def test_garbled_or_short_testbench_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_testbench(text, ("1", "3"))


def test_missing_or_unexpected_case_fails():
    with pytest.raises(logic.BenchError, match="no line for case 4"):
        logic.parse_testbench(GOOD, ("1", "3", "4"))
    with pytest.raises(logic.BenchError, match="unexpected case 3"):
        logic.parse_testbench(GOOD, ("1",))


def test_reset_output():
    assert logic.parse_reset("reset_unknowns = 16\n") == 16
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 1\n",
                 "reset test: the conversion never ended\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_reset(text)


def test_parameter_file_holds_every_key_and_the_levels():
    text = logic.parameter_text(logic.LEVELS["levels_b"], 0.2)
    values = dict(line.split() for line in text.splitlines() if not line.startswith("#"))
    keys = ["clock_hz", "vref", "cin", "cfb", "cint", "vswing", "line_tau_s", "ota_gain", "ota_offset_v",
            "comparator_offset_v", "settle_rise", "settle_fall", "temperature_k", "frontend_white",
            "frontend_flicker", "ota_white", "ota_flicker", "ota_noise_bw_hz", "noise_frontend", "noise_ota",
            "noise_ktc", "vint_start"]
    keys += [f"{name}_{state}" for name in ("col", "rep", "rcol", "rrep") for state in range(1, 11)]
    assert sorted(values) == sorted(keys)
    # state 6 lies 121.4 mV above its replica, state 1 97.0 mV below
    assert float(values["col_6"]) - float(values["rep_6"]) == pytest.approx(0.1214, abs=1e-9)
    assert float(values["col_1"]) - float(values["rep_1"]) == pytest.approx(-0.097, abs=1e-9)
    assert float(values["vint_start"]) == 0.2
    assert float(values["cin"]) == 2 * float(values["cfb"])


def test_missing_or_broken_model_prints_no_figure(tmp_path, capsys):
    assert logic.main(["--model", str(tmp_path / "none.sv"), "--work", str(tmp_path / "a")]) == 1
    broken = tmp_path / "broken.sv"
    broken.write_text("module pixtherm_model (input logic clk;\n")
    assert logic.main(["--model", str(broken), "--work", str(tmp_path / "b")]) == 1
    output = capsys.readouterr().out
    assert "failures" not in output and "reset_unknowns" not in output


def test_reset_test_passes_the_controller(tmp_path):
    assert logic.run_reset_test(tmp_path) == 0


# a register left out of the reset stays unknown until the conversion writes it
@pytest.mark.parametrize("line, unknowns", [
    ("            code  <= 16'd0;\n", 16),
    ("            run       <= 1'b0;\n", 1),
])
def test_reset_test_counts_unknown_outputs(tmp_path, line, unknowns):
    source = logic.CONTROLLER.read_text()
    assert source.count(line) == 1
    controller = tmp_path / "controller.sv"
    controller.write_text(source.replace(line, ""))
    assert logic.run_reset_test(tmp_path, controller) == unknowns


def test_reset_test_without_a_conversion_fails(tmp_path):
    controller = tmp_path / "controller.sv"
    controller.write_text(logic.CONTROLLER.read_text().replace("if (start) begin", "if (1'b0) begin"))
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(tmp_path, controller)


@pytest.fixture(scope="module")
def pattern_bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic")
    return work, logic.build_testbench(work, CASES / "pattern_model.sv")


def run_pattern(bench, *plusargs):
    work, binary = bench
    return logic.run_testbench(work, binary, runs=(("levels_a", ("1", "3"), 0.0),), plusargs=plusargs)


def test_testbench_counts_a_held_one(pattern_bench):
    # every counted cycle is a one: 5 x 3200 a phase, and only the two predictions fail
    failures, lines = run_pattern(pattern_bench, "+pattern=ones")
    assert failures == 2
    first = next(line for line in lines if "case 1 " in line)
    assert "case 1 fail (2 failed checks)" in first
    assert "ones1 16000 (predicted 8227.20), ones2 16000 (predicted 6282.67), code 0" in first
    assert sum("phase 1: 16000 ones" in line or "phase 2: 16000 ones" in line for line in lines) == 2
    assert any("case 3 pass" in line for line in lines)


# a one in the first or the last counted cycle of every slot is counted once a slot; a bit taken
# a cycle early or late loses one of the two
@pytest.mark.parametrize("plusargs", [("+pattern=first",), ("+pattern=last", "+slot=3200")])
def test_testbench_counts_the_edges_of_each_slot(pattern_bench, plusargs):
    failures, lines = run_pattern(pattern_bench, *plusargs)
    assert failures == 2
    assert any("ones1 5 (predicted 8227.20), ones2 5 (predicted 6282.67), code 0" in line for line in lines)
