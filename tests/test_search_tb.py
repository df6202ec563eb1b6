import os
import shutil
from dataclasses import replace
import subprocess
import sys
from pathlib import Path

import pytest

from icarus_bench import FIGURES, BenchError, compile_bench, parse_figures, simulate
from search_tb import (KHZ_32, QUICK, SOURCES, TOP, VARIANT, Run, characterisation, fit_pair, period_scale, plusargs,
                       read_curve, read_run, report, run, settle_cycles)

ROOT = Path(__file__).absolute().parents[1]
SCRIPT = ROOT / "scripts" / "search_tb.py"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
CURVE = CASES / "trim_curve_small.csv"
RUN_LOG = (CASES / "search_tb_run.log").read_text()
AT_13_MHZ = Run("tt", 0.0, 1.8, 27, 13, 3)
REVIEW_CASE = Run("tt", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, step=(180.0, 1.0), **VARIANT)


def copy_project(destination, patch=None):
    for folder in ("model", "rtl", "tb", "doc/data"):
        shutil.copytree(ROOT / folder, destination / folder)
    if patch:
        with open(FAULTS / f"{patch}.patch") as text:
            subprocess.run(["patch", "-s", "-p1"], cwd=destination, stdin=text, check=True)
    return destination


def run_script(project, out_dir=None, *options):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if out_dir:
        environment["SIGNOFF_DIR"] = str(out_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=project, env=environment,
                          capture_output=True, text=True)


# FIGURE LINES
def test_run_is_read():
    result = read_run(RUN_LOG, AT_13_MHZ)
    assert {name: result[name] for name in FIGURES} == {"failures": 1, "checks": 75, "unknown_outputs": 0}
    assert (result["full"], result["tracking"], result["ties"], result["target"]) == (4, 3, 1, 6500)
    assert (result["measurements"], result["count_pct"], result["result_pct"]) == (30, 0.0021, 22.3437)
    assert result["misses"] == [RUN_LOG.splitlines()[3]]


@pytest.mark.parametrize("line", ["failures = ", "failures = 1x", "failures = -1", "checks = 7.5",
                                  "checks=75", "unknown_outputs = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        read_run(RUN_LOG + line + "\n", AT_13_MHZ)


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=f"missing figure: {name}"):
        read_run(text, AT_13_MHZ)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_run(RUN_LOG + "checks = 75\n", AT_13_MHZ)


@pytest.mark.parametrize("prefix", ["ref_clk", "model:", "searches", "measurements"])
def test_missing_settings_or_summary_fails(prefix):
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith(prefix))
    with pytest.raises(BenchError, match="lacks"):
        read_run(text, AT_13_MHZ)


@pytest.mark.parametrize("old, new", [("worst count 0.0021 %", "worst count 0.00x1 %"),
                                      ("share -1.00;", "share x;")])
def test_garbled_summary_fails(old, new):
    with pytest.raises(BenchError, match="lacks"):
        read_run(RUN_LOG.replace(old, new), AT_13_MHZ)


@pytest.mark.parametrize("asked", [Run("tt", 0.0, 1.8, 27, 4, 3), Run("tt", 0.0, 1.8, 27, 13, 3, periods=16),
                                   Run("tt", 0.0, 1.8, 27, 13, 3, settle_us=500.0),
                                   Run("tt", 0.0, 1.8, 27, 13, 3, target_khz=KHZ_32),
                                   Run("tt", 0.0, 1.8, 27, 13, 3, step=(170.4, 1.0)),
                                   Run("tt", 0.0, 1.8, 27, 13, 3, step=(85.2, -1.0))])
def test_run_at_other_settings_fails(asked):
    with pytest.raises(BenchError, match="not as asked|not 30.5176|step response"):
        read_run(RUN_LOG, asked)


def test_model_step_as_asked_is_read():
    assert read_run(RUN_LOG, Run("tt", 0.0, 1.8, 27, 13, 3, step=(170.4, -1.0)))["failures"] == 1


# The bench's clock runs on whole picoseconds, and settle covers the time on that clock.
@pytest.mark.parametrize("ref_mhz, settle_us, cycles", [(4, 1000.0, 4000), (13, 1000.0, 13000), (1, 1000.0, 1000),
                                                        (32, 1000.0, 32000), (4, 244.0, 976), (3, 1000.0, 3000)])
def test_settle_cycles(ref_mhz, settle_us, cycles):
    assert settle_cycles(Run("tt", 0.0, 1.8, 27, ref_mhz, 3, settle_us=settle_us)) == cycles


# CHARACTERISATION
def test_curve_is_read():
    curve = read_curve(CURVE)
    assert curve["tt"] == {0: 160.0, 16: 140.0, 24: 130.0, 32: 120.0, 63: 95.0}
    assert curve["ss_cold"][48] == 132.0


# ss_cold lists its codes from high to low, so the pair is found in either order.
@pytest.mark.parametrize("corner, low, high", [("tt", 24, 32), ("ss_cold", 48, 56)])
def test_characterisation_takes_the_straddling_pair(corner, low, high):
    curve = read_curve(CURVE)
    values = characterisation(curve, Run(corner, -1.8, 1.8, 27, 4, 3))
    assert values == {"code_low": low, "period_low_us": pytest.approx(curve[corner][low] * 0.982, rel=1e-12),
                      "code_high": high, "period_high_us": pytest.approx(curve[corner][high] * 0.982, rel=1e-12)}


def test_offsets_scale_the_periods():
    curve = read_curve(CURVE)
    assert period_scale(curve, Run("tt", -1.8, 1.8, 27, 4, 3)) == pytest.approx(0.982)
    assert period_scale(curve, Run("tt", 1.8, 1.8, 27, 4, 3)) == pytest.approx(1.018)
    assert period_scale(curve, Run("tt", "code0", 1.8, 27, 4, 3)) * 160.0 == pytest.approx(0.9 * 125.0)
    assert period_scale(curve, Run("tt", "code63", 1.8, 27, 4, 3)) * 95.0 == pytest.approx(1.1 * 125.0)


# The 8 kHz curve stands in for the variant's, scaled to its target.
def test_variant_runs_on_the_scaled_curve():
    curve = read_curve(CURVE)
    variant = 1e3 / 32.768 / 125.0
    assert period_scale(curve, Run("tt", 1.8, 1.8, 27, 4, 3, **VARIANT)) == pytest.approx(1.018 * variant)
    assert period_scale(curve, Run("tt", "code0", 1.8, 27, 4, 3, **VARIANT)) * 160.0 == pytest.approx(0.9 * 30.517578)
    values = characterisation(curve, Run("tt", 0.0, 1.8, 27, 4, 3, **VARIANT))
    assert (values["code_low"], values["code_high"]) == (24, 32)
    assert values["period_low_us"] == pytest.approx(130.0 * variant)


# 24 and 32 at 130 and 120 us give T0 = 2.5 us and K = 119.85 us.
@pytest.mark.parametrize("target_khz", [8.0, KHZ_32])
@pytest.mark.parametrize("point", [29.5, 25.0])
def test_point_puts_the_target_at_its_code(target_khz, point):
    curve = read_curve(CURVE)
    entry = Run("tt", 0.0, 1.8, 27, 4, 3, target_khz=target_khz, point=point)
    assert fit_pair(curve, entry) == (24, 32)
    scale = period_scale(curve, entry)
    assert scale * (2.5 + 119.85 / (0.70 + 0.01 * point)) == pytest.approx(1e3 / target_khz, rel=1e-9)
    assert fit_pair(curve, Run("tt", 0.0, 1.8, 27, 4, 3, point=32.7)) == (32, 63)


@pytest.mark.parametrize("entry", [Run("tt", 1.8, 1.8, 27, 4, 3, point=29.5), Run("tt", 0.0, 1.8, 27, 4, 3, point=70.0)])
def test_point_with_an_offset_or_off_the_curve_fails(entry):
    with pytest.raises(BenchError, match="point at code"):
        period_scale(read_curve(CURVE), entry)


def test_plusargs_carry_the_run():
    arguments = plusargs(read_curve(CURVE), Run("tt", 1.8, 1.62, 70, 13, 4), 7)
    assert arguments == ["+code_low=24", f"+period_low_us={130.0 * 1.018!r}", "+code_high=32",
                         f"+period_high_us={120.0 * 1.018!r}", "+target_us=125.0", "+vdd=1.62", "+temp=70",
                         "+ref_mhz=13", "+track_steps=4", "+settle_us=1000.0", "+seed=7", "+reach=inside"]
    stopped = plusargs(read_curve(CURVE), Run("tt", "code63", 1.8, 27, 1, 3, stopped=True), 8)
    assert stopped[-2:] == ["+reach=code63", "+stopped"]
    held = plusargs(read_curve(CURVE), Run("tt", 0.0, 1.8, 27, 4, 3, held_code=0, step=(180, 1), **VARIANT), 9)
    assert "+target_us=30.517578125" in held
    assert held[-3:] == ["+held_code=0", "+step_tau_us=180.0", "+step_share=1.0"]


@pytest.mark.parametrize("old, new, message", [
    ("tt,24,1.8,27,130.0", "tt,24,1.8,27,13O.0", "garbled"),
    ("tt,24,1.8,27,130.0", "tt,24,1.8,27", "garbled"),
    ("tt,24,1.8,27,130.0", "tt,24,1.62,27,130.0", "not a period at 1.8 V and 27 C"),
    ("tt,24,1.8,27,130.0", "tt,32,1.8,27,130.0", "listed twice"),
    ("corner,code,vdd,temp,period_us", "corner,code,temp,vdd,period_us", "header"),
])
def test_garbled_curve_fails(tmp_path, old, new, message):
    path = tmp_path / "curve.csv"
    text = CURVE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_curve(tmp_path / "curve.csv")


def test_corner_not_in_the_curve_fails():
    with pytest.raises(BenchError, match="no transistor periods for corner ff_hot"):
        characterisation(read_curve(CURVE), Run("ff_hot", 0.0, 1.8, 27, 4, 3))


def test_curve_that_misses_the_target_fails():
    curve = {"tt": {0: 124.0, 63: 90.0}}
    with pytest.raises(BenchError, match="straddle"):
        characterisation(curve, Run("tt", 0.0, 1.8, 27, 4, 3))


# SHORT MATRIX
@pytest.fixture(scope="module")
def clean_results(tmp_path_factory):
    return run(ROOT, tmp_path_factory.mktemp("clean"), QUICK, jobs=2)


def test_clean_search_passes(clean_results):
    assert sum(result["failures"] for result in clean_results) == 0
    assert sum(result["checks"] for result in clean_results) >= 100
    assert sum(result["unknown_outputs"] for result in clean_results) == 0
    assert all(result["full"] >= 4 and result["tracking"] >= 3 for result in clean_results)
    assert all(result["measurements"] >= 30 for result in clean_results)
    assert all(result["result_pct"] < 1.0 for result in clean_results)


def test_report_takes_the_worst_of_each_target(capsys):
    results = [{"failures": 0, "checks": 10, "unknown_outputs": 0, "full": 4, "tracking": 3, "ties": 0,
                "target": 2000, "count_pct": count, "result_pct": result, "misses": []}
               for count, result in ((0.01, 0.2), (0.03, 0.1), (0.02, 0.6), (0.005, 0.4))]
    matrix = [Run("tt", 0.0, 1.8, 27, 4, 3), Run("tt", 0.0, 1.8, 27, 4, 3),
              Run("tt", 0.0, 1.8, 27, 4, 3, **VARIANT), Run("tt", 0.0, 1.8, 27, 4, 3, **VARIANT)]
    report(matrix, results)
    lines = capsys.readouterr().out.splitlines()
    assert {"count_error_8k_pct = 0.03", "result_error_8k_pct = 0.2", "count_error_32k_pct = 0.02",
            "result_error_32k_pct = 0.6"} <= set(lines)
    report(matrix[::-1], results[::-1])
    assert "result_error_32k_pct = 0.6" in capsys.readouterr().out.splitlines()


def test_script_prints_each_figure_once(tmp_path):
    done = run_script(ROOT, tmp_path, "--quick", "--jobs", "2")
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["failures"] == 0
    assert figures["checks"] >= 100


def test_bench_catches_bit_on_the_wrong_side(tmp_path):
    project = copy_project(tmp_path / "project", "search_bit_wrong_side")
    results = run(project, tmp_path / "out", QUICK, jobs=2)
    assert all(result["failures"] > 0 for result in results)
    assert all(any("full search at target" in line and "nearest is" in line for line in result["misses"])
               for result in results)


# SETTLING
# 244 us is eight periods at 32.768 kHz. Every count then carries part of its code step, and a
# part at code 29.5 searched from code 0 with a lag of 180 us ends on code 32.
@pytest.fixture(scope="module")
def short_settle_results(tmp_path_factory):
    return run(ROOT, tmp_path_factory.mktemp("short"), [replace(entry, settle_us=244.0) for entry in QUICK], jobs=2)


def test_too_short_settle_fails(short_settle_results):
    assert all(result["failures"] > 0 for result in short_settle_results)
    assert all(any("off its settled" in line for line in result["misses"]) for result in short_settle_results)
    assert all(result["count_pct"] > 0.1 for result in short_settle_results)


def test_too_short_settle_misses_the_code_behind_a_lag(short_settle_results):
    lagging = short_settle_results[QUICK.index(REVIEW_CASE)]
    assert any("kept code 32" in line and "nearest is 30" in line for line in lagging["misses"])
    assert lagging["result_pct"] > 2.0


def test_bench_catches_settling_counted_in_edges(tmp_path):
    project = copy_project(tmp_path / "project", "search_settle_edges")
    results = run(project, tmp_path / "out", QUICK, jobs=2)
    assert all(result["failures"] > 0 for result in results)
    assert all(any("after the code change, settle is" in line for line in result["misses"]) for result in results)


# BROKEN RUNS
def test_reach_other_than_declared_fails(tmp_path):
    program = compile_bench(ROOT, SOURCES, TOP, tmp_path / "bench.vvp", tmp_path / "compile.log", 60, {"PERIODS": 4})
    nominal = Run("tt", 0.0, 1.8, 27, 4, 3)
    arguments = plusargs(read_curve(ROOT / "doc" / "data" / "trim_curve.csv"), nominal, 1)
    arguments = [argument.replace("+reach=inside", "+reach=code0") for argument in arguments]
    result = read_run(simulate(program, ROOT, tmp_path / "run.log", 60, arguments), nominal)
    assert result["failures"] == 1
    assert "is not code0" in result["misses"][0]


def test_reference_clock_out_of_range_fails(tmp_path):
    with pytest.raises(BenchError, match="ref_mhz out of range"):
        run(ROOT, tmp_path, [Run("tt", 0.0, 1.8, 27, 40, 3)])


@pytest.mark.parametrize("entry, message", [(Run("tt", 0.0, 1.8, 27, 4, 3, settle_us=2500.0), "settle_us out of range"),
                                            (Run("tt", 0.0, 1.8, 27, 4, 3, step=(180.0, 2.0)), "step_share out of range")])
def test_setting_out_of_range_fails(tmp_path, entry, message):
    with pytest.raises(BenchError, match=message):
        run(ROOT, tmp_path, [entry])


def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    path = project / "rtl" / "ft_trim_search.sv"
    path.write_text(path.read_text().replace("endmodule", "  assign busy = ;\nendmodule"))
    done = run_script(project, tmp_path / "out", "--quick")
    assert done.returncode != 0
    assert "compile failed" in done.stderr
    for name in FIGURES:
        assert f"{name} =" not in done.stdout


def test_missing_run_folder_fails():
    done = run_script(ROOT, None, "--quick")
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "failures =" not in done.stdout
