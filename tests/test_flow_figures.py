import subprocess
import sys
from pathlib import Path

import pytest

from flow_figures import FlowReportError, corner_figures, flow_figures, route_violations

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "flow_figures.py"


def case(name):
    return (CASES / name).read_text()


def known_figures(**replace):
    texts = {
        "route_log": case("flow_route_clean.log"),
        "route_report": case("flow_route_clean.rpt"),
        "slow_log": case("flow_timing_slow.log"),
        "fast_log": case("flow_timing_fast.log"),
    }
    texts.update(replace)
    return flow_figures(**texts)


def with_figure(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


# KNOWN LOGS
def test_known_logs_give_known_figures():
    assert known_figures() == {
        "setup_slack_slow_ns": pytest.approx(8.4423),
        "hold_slack_slow_ns": pytest.approx(0.2407),
        "setup_slack_fast_ns": pytest.approx(9.5234),
        "hold_slack_fast_ns": pytest.approx(0.1674),
        "derate_pct": pytest.approx(5.0),
        "route_violations": 0,
    }


def test_negative_slack_keeps_its_sign():
    slow = with_figure(case("flow_timing_slow.log"), "hold_slack_ns", "-0.0312")
    assert known_figures(slow_log=slow)["hold_slack_slow_ns"] == pytest.approx(-0.0312)


def test_router_count_is_the_last_iteration():
    assert route_violations(case("flow_route_two.log"), case("flow_route_two.rpt")) == 2


# WORST DERATE
@pytest.mark.parametrize("slow_late, fast_late, expected", [(3.0, 5.0, 3.0), (5.0, 3.0, 3.0)])
def test_derate_takes_the_weaker_corner(slow_late, fast_late, expected):
    slow = with_figure(case("flow_timing_slow.log"), "late_derate_pct", slow_late)
    fast = with_figure(case("flow_timing_fast.log"), "late_derate_pct", fast_late)
    assert known_figures(slow_log=slow, fast_log=fast)["derate_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("late, early, expected", [(4.2, 5.0, 4.2), (5.0, 4.2, 4.2)])
def test_derate_takes_the_weaker_side(late, early, expected):
    fast = with_figure(case("flow_timing_fast.log"), "late_derate_pct", late)
    fast = with_figure(fast, "early_derate_pct", early)
    assert known_figures(fast_log=fast)["derate_pct"] == pytest.approx(expected)


# ROUTER LOG AND REPORT
@pytest.mark.parametrize("counts, expected", [((0, 5), 5), ((5, 0), 0)])
def test_router_count_follows_the_order(counts, expected):
    log = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    log += "[INFO DRT-0198] Complete detail routing.\n"
    report = "violation type: Short\n\tsrcs: net:a net:b\n" * expected
    assert route_violations(log, report) == expected


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowReportError, match="report lists 0"):
        route_violations(case("flow_route_two.log"), "")


def test_router_log_cut_before_completion_fails():
    log = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError, match="before detailed routing completed"):
        route_violations(log, "")


def test_router_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_router_report_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        route_violations(case("flow_route_clean.log"), "violations: many\n")


# GARBLED TIMING LOGS
@pytest.mark.parametrize("name, value, message", [
    ("setup_slack_ns", "9.52ns", "unparsed figure"),
    ("hold_slack_ns", "nan", "is nan"),
    ("hold_slack_ns", "1e+30", "no constrained path"),
    ("liberty_count", "2", "2 Liberty libraries"),
    ("unannotated_nets", "3", "3 nets without parasitics"),
    ("derate_pins", "0", "on no pin"),
])
def test_garbled_figure_fails(name, value, message):
    text = with_figure(case("flow_timing_slow.log"), name, value)
    with pytest.raises(FlowReportError, match=message):
        corner_figures(text, "slow")


def test_missing_figure_fails():
    text = case("flow_timing_fast.log").replace("early_derate_pct = 5.000\n", "")
    with pytest.raises(FlowReportError, match="missing early_derate_pct"):
        corner_figures(text, "fast")


def test_figure_printed_twice_fails():
    text = case("flow_timing_fast.log") + "hold_slack_ns = 0.5\n"
    with pytest.raises(FlowReportError, match="printed twice"):
        corner_figures(text, "fast")


def test_session_cut_short_fails():
    text = case("flow_timing_fast.log").replace("corner timing complete\n", "")
    with pytest.raises(FlowReportError, match="did not complete"):
        corner_figures(text, "fast")


def test_error_in_session_fails():
    text = case("flow_timing_fast.log") + "Error: corner_timing.tcl, 12 no such file\n"
    with pytest.raises(FlowReportError, match="no such file"):
        corner_figures(text, "fast")


# SCRIPT
def run_script(tmp_path, **replace):
    files = {"route-log": "flow_route_clean.log", "route-report": "flow_route_clean.rpt",
             "slow": "flow_timing_slow.log", "fast": "flow_timing_fast.log"}
    arguments = []
    for option, name in files.items():
        arguments += [f"--{option}", str(replace.get(option, CASES / name))]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 8.442",
        "hold_slack_slow_ns = 0.241",
        "setup_slack_fast_ns = 9.523",
        "hold_slack_fast_ns = 0.167",
        "derate_pct = 5.000",
        "route_violations = 0",
    ]


def test_script_with_missing_report_prints_nothing(tmp_path):
    result = run_script(tmp_path, **{"route-report": tmp_path / "5_route_drc.rpt"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_script_with_garbled_log_prints_nothing(tmp_path):
    garbled = tmp_path / "timing_slow.log"
    garbled.write_text(with_figure(case("flow_timing_slow.log"), "setup_slack_ns", "-"))
    result = run_script(tmp_path, slow=garbled)
    assert result.returncode != 0
    assert result.stdout == ""
