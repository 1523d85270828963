import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import power  # noqa: E402
from orfs import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUMMARY = (CASES / "flow_power_summary.txt").read_text()


def test_ideal_modulator_keeps_its_density():
    for density in (0.25, 0.55, 0.9):
        bits = power.ideal_bits(density, 1000)
        assert set(bits) <= {0, 1}
        assert abs(sum(bits) - density * 1000) <= 1
    assert power.ideal_bits(0.0, 10) == [0] * 10
    assert power.ideal_bits(1.0, 10) == [1] * 10


def test_ideal_modulator_refuses_a_density_out_of_range():
    with pytest.raises(ValueError):
        power.ideal_bits(1.5, 10)


def test_bits_are_read(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n 1 \n")
    assert power.read_bits(path) == [1, 0, 1]


@pytest.mark.parametrize("text", ["", "1\n2\n", "1\n\n0\n", "10\n", "1 0\n"])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(FlowError):
        power.read_bits(path)


def test_summary_gives_alternating_windows():
    windows, counts = power.parse_summary(SUMMARY)
    assert counts == (88, 88, 0)
    assert [window.name for window in windows[:4]] == ["gap_0", "slot_0", "gap_1", "slot_1"]
    assert windows[-1].name == "gap_finish"
    assert len(windows) == 21
    assert windows[0].begin == 2441410 and windows[-1].end == 237305052
    assert all(left.end == right.begin for left, right in zip(windows, windows[1:]))
    slots = [window for window in windows if window.name.startswith("slot")]
    assert all(window.duration == 15625024 for window in slots)
    # 16 cycles of gap
    assert windows[0].duration == pytest.approx(16 * power.PERIOD_PS, abs=16)


def unequal_summary():
    return (SUMMARY.replace("expected 88 88", "expected 90 70")
            .replace("result 88 88 0", "result 90 70 20"))


def test_unequal_counts_are_kept_in_order():
    assert power.parse_summary(unequal_summary())[1] == (90, 70, 20)


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("counted 320", "counted 319"),
    SUMMARY.replace("expected 88 88", "expected 89 88"),
    unequal_summary().replace("result 90 70 20", "result 70 90 -20").replace(
        "expected 90 70", "expected 90 70"),
    unequal_summary().replace("result 90 70 20", "result 90 70 -20"),
    SUMMARY.replace("slot 10253922 25878946\n", ""),
    SUMMARY.replace("slot 10253922 25878946", "slot 10253922 25000000"),
    SUMMARY.replace("slot 10253922 25878946", "slot 25878946 10253922"),
    SUMMARY.replace("end 237305052", "end 200000000"),
    SUMMARY.replace("begin 2441410\n", ""),
    SUMMARY.replace("counted 320", "counted three"),
    SUMMARY + "note 1\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(FlowError):
        power.parse_summary(text)


VCD = """$timescale 1ps $end
$scope module power_bench $end
$var wire 1 ! clk $end
$var wire 2 " state [1:0] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
#0
$dumpvars
0!
b00 "
$end
#10
1!
#20
0!
b01 "
#30
1!
#40
0!
b10 "
"""


def test_vcd_windows_open_with_the_values_before_them():
    header, changes = power.read_vcd(VCD)
    windows = [power.Window("gap_0", 0, 20), power.Window("slot_0", 20, 40)]
    texts = power.split_vcd(header, changes, windows)
    assert texts["gap_0"].split("$enddefinitions $end\n")[1] == (
        "#-1\n$dumpvars\n$end\n#0\n0!\nb00 \"\n#10\n1!\n#20\n")
    assert texts["slot_0"].split("$enddefinitions $end\n")[1] == (
        "#19\n$dumpvars\n1!\nb00 \"\n$end\n#20\n0!\nb01 \"\n#30\n1!\n#40\n")


@pytest.mark.parametrize("text", [
    VCD.replace("$enddefinitions $end\n", ""),
    VCD.replace("#10\n1!", "#10\nr1.5 !"),
    VCD.replace("#0\n$dumpvars\n0!", "$dumpvars\n0!"),
])
def test_garbled_vcd_fails(text):
    with pytest.raises(FlowError):
        power.read_vcd(text)


POWER_LOG = """Annotated 2384 pin activities.
vcd          2384
unannotated     0
flow_power gap_0 1.4e-05 1.2e-05 2.0e-06 1.2e-07
Annotated 2384 pin activities.
vcd          2384
unannotated     0
flow_power slot_0 2.0e-05 1.6e-05 3.9e-06 1.2e-07
"""


def test_power_lines_are_read():
    assert power.parse_power(POWER_LOG, ["gap_0", "slot_0"]) == {"gap_0": 1.4e-05,
                                                                 "slot_0": 2.0e-05}


@pytest.mark.parametrize("text", [
    POWER_LOG.replace("unannotated     0\nflow_power slot_0", "unannotated     3\nflow_power slot_0"),
    POWER_LOG.replace("unannotated     0\nflow_power slot_0", "flow_power slot_0"),
    POWER_LOG.replace("2.0e-05 1.6e-05", "abc 1.6e-05"),
    POWER_LOG.replace("2.0e-05 1.6e-05", "0.0 1.6e-05"),
    POWER_LOG.replace(" 1.2e-07\nAnnotated", "\nAnnotated"),
    POWER_LOG.split("Annotated 2384 pin activities.\nvcd          2384\nunannotated     0\nflow_power slot_0")[0],
])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        power.parse_power(text, ["gap_0", "slot_0"])


def test_windows_are_weighted_by_their_durations():
    windows = [power.Window("slot_0", 0, 1000), power.Window("gap_0", 1000, 1500),
               power.Window("slot_1", 1500, 4500)]
    powers = {"slot_0": 10e-6, "gap_0": 50e-6, "slot_1": 20e-6}
    assert power.average_uw(windows, powers, "slot") == pytest.approx(17.5)
    assert power.average_uw(windows, powers, "gap") == pytest.approx(50.0)


def test_conversion_weights_slots_by_3200_and_gaps_by_64():
    assert power.conversion_uw(10.0, 20.0) == pytest.approx((32000 + 1280) / 3264)
    assert power.conversion_uw(20.0, 10.0) == pytest.approx((64000 + 640) / 3264)


def test_missing_database_prints_no_figure(tmp_path, capsys):
    bits = tmp_path / "bits.txt"
    bits.write_text("1\n0\n")
    assert power.main([str(tmp_path / "flow"), str(bits), str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
