import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
from orfs import FlowError, parse_settings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing_text(corner="slow", setup="2.5", hold="0.3", electrical="0", check_setup=""):
    return (f"flow_check_setup begin\n{check_setup}flow_check_setup end\n"
            f"flow_timing corner {corner}\nflow_timing setup_slack_ns {setup}\n"
            f"flow_timing hold_slack_ns {hold}\nflow_timing electrical_violations {electrical}\n")


def test_routed_slow_corner_reads_its_slacks():
    result = report.parse_timing((CASES / "flow_timing_slow.log").read_text(), "slow")
    assert result["setup_slack_ns"] == pytest.approx(2.7846, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.3557, abs=1e-4)
    assert result["electrical_violations"] == 0


def test_negative_slack_is_kept():
    result = report.parse_timing(timing_text(setup="-1.25", hold="-0.02"), "slow")
    assert result["setup_slack_ns"] == -1.25
    assert result["hold_slack_ns"] == -0.02


@pytest.mark.parametrize("text", [
    timing_text().replace("flow_timing hold_slack_ns 0.3\n", ""),
    timing_text(setup="abc"),
    timing_text(hold="nan"),
    timing_text(setup="1e+30"),
    timing_text(electrical="-1"),
    timing_text(check_setup="Warning: There is 1 unconstrained endpoint.\n"),
    timing_text().replace("flow_check_setup end\n", ""),
    timing_text() + "flow_timing setup_slack_ns 3.0\n",
    timing_text() + "flow_timing slack 3.0\n",
    timing_text(corner="fast"),
    "",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        report.parse_timing(text, "slow")


def test_worst_takes_each_slack_from_its_own_corner():
    slow = report.parse_timing((CASES / "flow_timing_slow.log").read_text(), "slow")
    fast = report.parse_timing((CASES / "flow_timing_fast.log").read_text(), "fast")
    assert report.worst([slow, fast]) == pytest.approx((2.7846, 0.1201), abs=1e-4)
    assert report.worst([fast, slow]) == pytest.approx((2.7846, 0.1201), abs=1e-4)


def test_worst_picks_the_negative_slack_in_both_orders():
    first = {"setup_slack_ns": -0.5, "hold_slack_ns": 0.2}
    second = {"setup_slack_ns": 1.0, "hold_slack_ns": -0.1}
    assert report.worst([first, second]) == (-0.5, -0.1)
    assert report.worst([second, first]) == (-0.5, -0.1)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        report.worst([])


def test_router_report_counts_its_violations():
    drc = (CASES / "flow_route_drc_39.rpt").read_text()
    log = (CASES / "flow_route_39.log").read_text()
    assert report.parse_route_drc(drc, log) == 39


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 12.\n" \
          "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert report.parse_route_drc("", log) == 0


@pytest.mark.parametrize("drc, log", [
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n"),
    ("violation type: Short\n\tsrcs: net:a net:b\n",
     "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"),
    ("violation kind: Short\n",
     "[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0198] Complete detail routing.\n"),
])
def test_missing_or_disagreeing_route_reports_fail(drc, log):
    with pytest.raises(FlowError):
        report.parse_route_drc(drc, log)


def test_truncated_router_report_fails():
    drc = (CASES / "flow_route_drc_39.rpt").read_text()
    log = (CASES / "flow_route_39.log").read_text()
    with pytest.raises(FlowError):
        report.parse_route_drc(drc[: len(drc) // 2], log)


def test_antenna_counts_are_read():
    assert report.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n"
                                 "[INFO ANT-0001] Found 0 pin violations.\n") == 0
    assert report.parse_antennas("[INFO ANT-0002] Found 3 net violations.\n"
                                 "[INFO ANT-0001] Found 5 pin violations.\n") == 3


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n" * 2,
])
def test_missing_antenna_counts_fail(text):
    with pytest.raises(FlowError):
        report.parse_antennas(text)


def test_flow_settings_are_read():
    text = "\n".join(f"{name}: /a/{name.lower()} /b/x" for name in
                     ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                      "FAST_LIB_FILES", "TYP_LIB_FILES", "RCX_RULES"))
    values = parse_settings("make: noise\n" + text)
    assert values["SLOW_LIB_FILES"] == ["/a/slow_lib_files", "/b/x"]


def test_missing_flow_setting_fails():
    with pytest.raises(FlowError):
        parse_settings("RESULTS_DIR: /a\nRCX_RULES: \n")


def test_missing_database_prints_no_figure(tmp_path, capsys):
    assert report.main(["--flow", str(tmp_path / "flow"), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""
