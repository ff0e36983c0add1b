#!/usr/bin/env python3
"""Violation count and worst slacks of the routed sas_ctrl, from the flow's reports."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# Counts that the flow's final report prints
FINISH_COUNTS = [
    "max slew violation count",
    "max fanout violation count",
    "max cap violation count",
    "setup violation count",
    "hold violation count",
]


class ReportError(Exception):
    pass


def last_match(pattern, text, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise ReportError(f"no {what} in the report")
    return matches[-1]


def route_drc(route_log, drc_report):
    """Violations left by the detailed router, from its log and its DRC report."""
    logged = int(last_match(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log,
                            "detailed routing violation count"))
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if drc_report.strip() and not listed:
        raise ReportError("the DRC report lists no violation that can be read")
    return max(logged, listed)


def antenna_nets(route_log):
    """Nets that break the antenna rule in the last check after routing."""
    return int(last_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", route_log,
                          "antenna check"))


def finish_counts(finish_report):
    total = 0
    for name in FINISH_COUNTS:
        total += int(last_match(rf"^{name} (\d+)\s*$", finish_report, name))
    return total


def worst_slacks(sta_log):
    """Setup and hold worst slack of one corner, in ns."""
    setup = float(last_match(rf"^worst slack max ({NUMBER})\s*$", sta_log, "worst setup slack"))
    hold = float(last_match(rf"^worst slack min ({NUMBER})\s*$", sta_log, "worst hold slack"))
    return setup, hold


def worst_over_corners(sta_logs):
    if not sta_logs:
        raise ReportError("no corner was timed")
    slacks = [worst_slacks(text) for text in sta_logs]
    return min(s for s, _ in slacks), min(h for _, h in slacks)


def summary(reports, logs, sta_paths):
    """The three figures of the flow bench.

    violations counts the detailed router's DRC violations, the nets that break the antenna
    rule after routing, and the slew, fanout, capacitance, setup and hold violations of the
    flow's final report.
    """
    def read(path):
        path = Path(path)
        if not path.is_file():
            raise ReportError(f"missing report {path}")
        return path.read_text()

    route_log = read(Path(logs) / "5_2_route.log")
    violations = (route_drc(route_log, read(Path(reports) / "5_route_drc.rpt"))
                  + antenna_nets(route_log)
                  + finish_counts(read(Path(reports) / "6_finish.rpt")))
    setup, hold = worst_over_corners([read(path) for path in sta_paths])
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("sta", nargs="+", help="timing log of each corner")
    args = parser.parse_args()
    try:
        violations, setup, hold = summary(args.reports, args.logs, args.sta)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
