import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icarus_bench import FIGURES, BenchError, compile_bench, parse_figures, simulate
from search_tb import (QUICK, SOURCES, TOP, Run, characterisation, period_scale, plusargs, read_curve, read_run,
                       run)

ROOT = Path(__file__).absolute().parents[1]
SCRIPT = ROOT / "scripts" / "search_tb.py"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
CURVE = CASES / "trim_curve_small.csv"
RUN_LOG = (CASES / "search_tb_run.log").read_text()
AT_13_MHZ = Run("tt", 0.0, 1.8, 27, 13, 3)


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
    assert result["misses"] == [RUN_LOG.splitlines()[2]]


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


@pytest.mark.parametrize("prefix", ["ref_clk", "searches"])
def test_missing_settings_or_summary_fails(prefix):
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith(prefix))
    with pytest.raises(BenchError, match="lacks"):
        read_run(text, AT_13_MHZ)


@pytest.mark.parametrize("asked", [Run("tt", 0.0, 1.8, 27, 4, 3), Run("tt", 0.0, 1.8, 27, 13, 3, periods=16),
                                   Run("tt", 0.0, 1.8, 27, 13, 3, settle=4)])
def test_run_at_other_settings_fails(asked):
    with pytest.raises(BenchError, match="not as asked"):
        read_run(RUN_LOG, asked)


# CHARACTERISATION
def test_curve_is_read():
    curve = read_curve(CURVE)
    assert curve["tt"] == {0: 160.0, 16: 140.0, 24: 130.0, 32: 120.0, 63: 95.0}
    assert curve["ss_cold"][48] == 132.0


# ss_cold lists its codes from high to low, so the pair is found in either order.
@pytest.mark.parametrize("corner, low, high", [("tt", 24, 32), ("ss_cold", 48, 56)])
def test_characterisation_takes_the_straddling_pair(corner, low, high):
    curve = read_curve(CURVE)
    values = characterisation(curve, corner, 0.982)
    assert values == {"code_low": low, "period_low_us": pytest.approx(curve[corner][low] * 0.982, rel=1e-12),
                      "code_high": high, "period_high_us": pytest.approx(curve[corner][high] * 0.982, rel=1e-12)}


def test_offsets_scale_the_periods():
    curve = read_curve(CURVE)
    assert period_scale(curve, "tt", -1.8) == pytest.approx(0.982)
    assert period_scale(curve, "tt", 1.8) == pytest.approx(1.018)
    assert period_scale(curve, "tt", "code0") * 160.0 == pytest.approx(0.9 * 125.0)
    assert period_scale(curve, "tt", "code63") * 95.0 == pytest.approx(1.1 * 125.0)


def test_plusargs_carry_the_run():
    arguments = plusargs(read_curve(CURVE), Run("tt", 1.8, 1.62, 70, 13, 4), 7)
    assert arguments == ["+code_low=24", f"+period_low_us={130.0 * 1.018!r}", "+code_high=32",
                         f"+period_high_us={120.0 * 1.018!r}", "+vdd=1.62", "+temp=70", "+ref_mhz=13",
                         "+track_steps=4", "+seed=7", "+reach=inside"]
    stopped = plusargs(read_curve(CURVE), Run("tt", "code63", 1.8, 27, 1, 3, stopped=True), 8)
    assert stopped[-2:] == ["+reach=code63", "+stopped"]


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
        characterisation(read_curve(CURVE), "ff_hot", 1.0)


def test_curve_that_misses_the_target_fails():
    curve = {"tt": {0: 124.0, 63: 90.0}}
    with pytest.raises(BenchError, match="straddle"):
        characterisation(curve, "tt", 1.0)


# SHORT MATRIX
@pytest.fixture(scope="module")
def clean_results(tmp_path_factory):
    return run(ROOT, tmp_path_factory.mktemp("clean"), QUICK, jobs=2)


def test_clean_search_passes(clean_results):
    assert sum(result["failures"] for result in clean_results) == 0
    assert sum(result["checks"] for result in clean_results) >= 100
    assert sum(result["unknown_outputs"] for result in clean_results) == 0
    assert all(result["full"] >= 4 and result["tracking"] >= 3 for result in clean_results)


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


# BROKEN RUNS
def test_reach_other_than_declared_fails(tmp_path):
    program = compile_bench(ROOT, SOURCES, TOP, tmp_path / "bench.vvp", tmp_path / "compile.log", 60,
                            {"PERIODS": 4, "SETTLE": 8})
    nominal = Run("tt", 0.0, 1.8, 27, 4, 3)
    arguments = plusargs(read_curve(ROOT / "doc" / "data" / "trim_curve.csv"), nominal, 1)
    arguments = [argument.replace("+reach=inside", "+reach=code0") for argument in arguments]
    result = read_run(simulate(program, ROOT, tmp_path / "run.log", 60, arguments), nominal)
    assert result["failures"] == 1
    assert "is not code0" in result["misses"][0]


def test_reference_clock_out_of_range_fails(tmp_path):
    with pytest.raises(BenchError, match="ref_mhz out of range"):
        run(ROOT, tmp_path, [Run("tt", 0.0, 1.8, 27, 40, 3)])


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
