import tomllib
from pathlib import Path

import pytest

from char_measure import xhigh_tc
import crossings
from crossings import PLAN, CrossingError, parse_figures, row_verdicts

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "benches" / "crossings_all.toml", ROOT / "signoff" / "crossings.toml"]

OUTPUT = """\
osc ss_rc_low: tstart=9.4e-05, freq_khz=10.67, edge_ns=0.151, total_nw=251.3
osc ff_rc_high: tstart=1.1e-04, freq_khz=6.17, edge_ns=0.149, total_nw=230.8
row clk_edge, met on the schematic: 0.151 ns (at most 1.5) at ss_rc_low; 2 values from 0.149 to 0.151
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, ft_iref, ft_trim, ft_ring, ft_schmitt
"""
NAMES = ["freq_khz", "edge_ns", "total_nw"]


def parse(text, corners=("ss_rc_low", "ff_rc_high")):
    return parse_figures(text, "osc", list(corners), NAMES)


def test_figures_by_corner():
    figures, failures = parse(OUTPUT)
    assert failures == {}
    assert figures["ss_rc_low"] == {"freq_khz": 10.67, "edge_ns": 0.151, "total_nw": 251.3}
    assert figures["ff_rc_high"]["freq_khz"] == 6.17


def test_corners_in_either_order():
    swapped = "\n".join([OUTPUT.splitlines()[1], OUTPUT.splitlines()[0]])
    figures, _ = parse(swapped)
    assert figures["ss_rc_low"]["freq_khz"] == 10.67
    assert figures["ff_rc_high"]["freq_khz"] == 6.17


def test_other_bench_lines_are_left_alone():
    text = OUTPUT + "reach ss_rc_low: reach_low_pct=1.74\n"
    figures, failures = parse_figures(text, "reach", ["ss_rc_low"], ["reach_low_pct"])
    assert failures == {} and figures["ss_rc_low"]["reach_low_pct"] == 1.74


def test_point_after_the_corner():
    text = "char sf_nominal temp=27 vdd=1.8: freq_khz=7.9693, trim_code=33, temp_dev_pct=8.0318\n"
    figures, failures = parse_figures(text, "char", ["sf_nominal"], ["trim_code", "temp_dev_pct"])
    assert failures == {}
    assert figures["sf_nominal"] == {"trim_code": 33, "temp_dev_pct": 8.0318}


def test_missing_corner_is_a_failure():
    figures, failures = parse(OUTPUT, ["ss_rc_low", "ff_rc_high", "sf_hot"])
    assert failures == {"sf_hot": "no output"}
    assert "sf_hot" not in figures


def test_run_without_figures_keeps_its_reason():
    text = OUTPUT.replace(OUTPUT.splitlines()[1], "osc ff_rc_high: the measure tstop found nothing")
    figures, failures = parse(text)
    assert failures == {"ff_rc_high": "the measure tstop found nothing"}
    assert list(figures) == ["ss_rc_low"]


def test_missing_figure_is_a_failure():
    figures, failures = parse(OUTPUT.replace(", total_nw=251.3", ""))
    assert failures == {"ss_rc_low": "no figure total_nw"}
    assert "ss_rc_low" not in figures


def test_garbled_value_is_a_failure():
    figures, failures = parse(OUTPUT.replace("freq_khz=10.67", "freq_khz=10.6.7"))
    assert "ss_rc_low" in failures and "ss_rc_low" not in figures


def test_range_of_values_is_a_failure():
    figures, failures = parse(OUTPUT.replace("freq_khz=10.67", "freq_khz=10.67..10.71"))
    assert failures == {"ss_rc_low": "several values of freq_khz"}


def test_unasked_corner_fails():
    with pytest.raises(CrossingError, match="not asked for"):
        parse(OUTPUT, ["ss_rc_low"])


def test_corner_printed_twice_fails():
    with pytest.raises(CrossingError, match="twice"):
        parse(OUTPUT + OUTPUT.splitlines()[0] + "\n")


def test_verdicts_are_relayed_as_printed():
    assert row_verdicts(OUTPUT) == [OUTPUT.splitlines()[2]]


# CONFIGURATIONS
def corners(path):
    return tomllib.loads(path.read_text())["corner"]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_every_corner_restores_the_resistor_coefficient(path):
    for corner in corners(path):
        res = corner.get("res", "typ")
        assert corner.get("cap", "typ") == res, corner["name"]
        assert corner["params"]["xhigh_tc"] == pytest.approx(xhigh_tc(corner["temp"], res), abs=1e-5), corner["name"]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_supply_and_temperature_within_the_specification(path):
    for corner in corners(path):
        assert 1.62 <= corner["vdd"] <= 1.98, corner["name"]
        assert 0 <= corner["temp"] <= 70, corner["name"]


def test_plan_names_only_configured_corners():
    names = {corner["name"] for corner in corners(CONFIGS[0])}
    for bench, planned, _ in PLAN:
        assert set(planned) <= names, bench


# EXIT STATUS
def fake_runs(monkeypatch, tmp_path, texts):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "PLAN", [("osc", ["ss_rc_low", "ff_rc_high"], NAMES)])
    monkeypatch.setattr(crossings, "run_bench", lambda bench, corners, jobs: texts[bench])
    (tmp_path / crossings.OUT).mkdir(parents=True)


def test_all_figures_and_rows_met(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"osc": (0, OUTPUT)})
    assert crossings.main([]) == 0
    assert "osc,ff_rc_high,freq_khz,6.17" in (tmp_path / crossings.OUT / "osc.csv").read_text()


def test_missed_row_is_relayed(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"osc": (1, OUTPUT.replace(", met on", ", missed on"))})
    assert crossings.main([]) == 1


def test_corner_without_figures_outranks_a_pass(monkeypatch, tmp_path):
    text = OUTPUT.replace(OUTPUT.splitlines()[1], "osc ff_rc_high: the measure tstop found nothing")
    fake_runs(monkeypatch, tmp_path, {"osc": (1, text)})
    assert crossings.main([]) == 2


def test_failed_command_with_every_figure_still_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"osc": (3, OUTPUT)})
    assert crossings.main([]) == 2


def test_unknown_bench_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"osc": (0, OUTPUT)})
    with pytest.raises(CrossingError, match="no such bench"):
        crossings.main(["oscillator"])
