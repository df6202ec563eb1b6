"""Slack, derate and router figures of a design's flow, from its logs and the router's report."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
TIMING_DONE = "corner timing complete"
TIMING_KEYS = ("liberty_count", "unannotated_nets", "setup_slack_ns", "hold_slack_ns",
               "derate_pins", "late_derate_pct", "early_derate_pct")

# OpenSTA reports a slack with no constrained path as 1e30.
UNCONSTRAINED = 1e29


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(log_text, report_text):
    """Final violation count of the detailed router, agreed by its log and its report."""
    lines = log_text.splitlines()
    counts = [(index, int(match.group(1))) for index, line in enumerate(lines)
              if (match := VIOLATIONS.match(line.strip()))]
    if not counts:
        raise FlowReportError("the router's log holds no violation count")
    last_index, count = counts[-1]
    if not any(line.strip() == ROUTE_DONE for line in lines[last_index:]):
        raise FlowReportError("the router's log ends before detailed routing completed")

    # The report holds one entry for each violation left at the end.
    entries = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowReportError(f"unparsed line in the router's report: {line!r}")
    if entries != count:
        raise FlowReportError(f"the router's log ends with {count} violations, its report lists {entries}")
    return count


def corner_figures(text, corner):
    """Figures printed by one corner's timing session, checked for completeness."""
    figures = {}
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if line.startswith("Error") or line.startswith("[ERROR"):
            raise FlowReportError(f"{corner} timing: {line}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in TIMING_KEYS:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"{corner} timing: unparsed figure {line!r}") from None
        if not math.isfinite(number):
            raise FlowReportError(f"{corner} timing: {name} is {value}")
        if name in figures:
            raise FlowReportError(f"{corner} timing: {name} printed twice")
        figures[name] = number

    missing = [name for name in TIMING_KEYS if name not in figures]
    if missing:
        raise FlowReportError(f"{corner} timing: missing {', '.join(missing)}")
    if TIMING_DONE not in lines:
        raise FlowReportError(f"{corner} timing: the session did not complete")
    if figures["liberty_count"] != 1:
        raise FlowReportError(f"{corner} timing: {figures['liberty_count']:g} Liberty libraries loaded, 1 expected")
    if figures["unannotated_nets"] != 0:
        raise FlowReportError(f"{corner} timing: {figures['unannotated_nets']:g} nets without parasitics")
    if figures["derate_pins"] < 1:
        raise FlowReportError(f"{corner} timing: the derate was measured on no pin")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= UNCONSTRAINED:
            raise FlowReportError(f"{corner} timing: {name} has no constrained path")
    return figures


def flow_figures(route_log, route_report, slow_log, fast_log):
    slow = corner_figures(slow_log, "slow")
    fast = corner_figures(fast_log, "fast")
    derates = [corner[name] for corner in (slow, fast) for name in ("late_derate_pct", "early_derate_pct")]
    return {
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "derate_pct": min(derates),
        "route_violations": route_violations(route_log, route_report),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)

    try:
        figures = flow_figures(read_text(args.route_log), read_text(args.route_report),
                               read_text(args.slow), read_text(args.fast))
    except FlowReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
