#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from orfs import ROOT, FlowError, existing, run_openroad, settings  # noqa: E402

CORNERS = ("slow", "fast")
TIMING_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "electrical_violations")

# beyond this a slack means that no path was timed
LARGEST_SLACK_NS = 1e6


def parse_timing(text, corner):
    values = {}
    for line in text.splitlines():
        if line.startswith("flow_timing "):
            fields = line.split()
            if len(fields) != 3 or fields[1] not in TIMING_KEYS:
                raise FlowError(f"unparsed timing line: {line!r}")
            if fields[1] in values:
                raise FlowError(f"{fields[1]} printed twice")
            values[fields[1]] = fields[2]
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"{corner}: the timing run printed no " + ", ".join(missing))
    if values["corner"] != corner:
        raise FlowError(f"expected corner {corner}, the run says {values['corner']}")

    setup_lines = re.search(r"^flow_check_setup begin\n(.*?)^flow_check_setup end$", text,
                            re.M | re.S)
    if not setup_lines:
        raise FlowError(f"{corner}: check_setup's report is missing")
    if setup_lines.group(1).strip():
        raise FlowError(f"{corner}: check_setup found {setup_lines.group(1).strip()!r}")

    result = {"corner": corner}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(values[key])
        except ValueError:
            raise FlowError(f"{corner}: {key} is not a number: {values[key]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise FlowError(f"{corner}: {key} is {values[key]}, so no path was timed")
        result[key] = slack
    if not values["electrical_violations"].isdigit():
        raise FlowError(f"{corner}: electrical_violations is {values['electrical_violations']!r}")
    result["electrical_violations"] = int(values["electrical_violations"])
    return result


def worst(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return (min(corner["setup_slack_ns"] for corner in corners),
            min(corner["hold_slack_ns"] for corner in corners))


def parse_route_drc(report_text, log_text):
    """Violations in the router's last report, which must agree with its last count in the log."""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.M))
    stray = [line for line in report_text.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|congestion)",
                                              line)]
    if stray:
        raise FlowError(f"unparsed line in the router's report: {stray[0]!r}")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if "Complete detail routing." not in log_text:
        raise FlowError("the router's log does not end its routing")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the router's log ends at {counts[-1]} violations, its report holds "
                        f"{in_report}")
    return in_report


def parse_antennas(text):
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas printed no single count of net and pin violations")
    return int(nets[0])


def measure(flow_dir, out_dir):
    values = settings(flow_dir)
    results = Path(values["RESULTS_DIR"][0])
    odb = existing(results / "6_final.odb", "the finished database")
    drc_report = Path(values["REPORTS_DIR"][0]) / "5_route_drc.rpt"
    route_log = existing(Path(values["LOG_DIR"][0]) / "5_2_route.log", "the router's log")
    if not drc_report.is_file():
        raise FlowError(f"the router's report is missing: {drc_report}")
    out_dir.mkdir(parents=True, exist_ok=True)

    corners = []
    for corner in CORNERS:
        environment = {
            "FLOW_CORNER": corner,
            "FLOW_LIBERTY": " ".join(values[f"{corner.upper()}_LIB_FILES"]),
            "FLOW_ODB": str(odb),
            "FLOW_SDC": str(ROOT / "flow" / "controller.sdc"),
            "FLOW_RCX_RULES": values["RCX_RULES"][0],
            "FLOW_SPEF": str(out_dir / f"controller_{corner}.spef"),
        }
        text = run_openroad(ROOT / "flow" / "timing.tcl", environment,
                            out_dir / f"timing_{corner}.log")
        corners.append(parse_timing(text, corner))

    text = run_openroad(ROOT / "flow" / "antenna.tcl",
                        {"FLOW_ODB": str(odb),
                         "FLOW_ANTENNA_REPORT": str(out_dir / "antenna.rpt")},
                        out_dir / "antenna.log")
    antennas = parse_antennas(text)
    route = parse_route_drc(drc_report.read_text(), route_log.read_text())
    return corners, route, antennas


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing and violations of the routed controller")
    parser.add_argument("--flow", default=str(ROOT / "build" / "flow"),
                        help="the flow's work folder (default build/flow)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR",
                                                        str(ROOT / "build" / "flow" / "report")))
    args = parser.parse_args(argv)
    try:
        corners, route, antennas = measure(args.flow, Path(args.out))
        setup, hold = worst(corners)
    except (FlowError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        name = corner["corner"]
        print(f"setup_slack_{name}_ns = {corner['setup_slack_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {corner['hold_slack_ns']:.4f}")
        print(f"electrical_violations_{name} = {corner['electrical_violations']}")
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
