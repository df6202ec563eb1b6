import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from counter_tb import FIGURES, BenchError, parse_figures, run

ROOT = Path(__file__).absolute().parents[1]
SCRIPT = ROOT / "scripts" / "counter_tb.py"
FAULTS = ROOT / "tests" / "faults"
BENCH = Path("tb") / "ft_wake_counter_tb.sv"

# counter_clear_level is also the configuration's own fault. The reset test must catch counter_irq_no_reset.
SLIPS = ["counter_clear_level", "counter_clear_wins", "counter_overrun_on_clear", "counter_overrun_kept",
         "counter_running_early", "counter_live_interval", "counter_gray_late", "counter_en_one_stage",
         "counter_count_runs_on", "counter_irq_no_reset"]
PARALLEL_RUNS = 2


def copy_project(destination, patch=None):
    for folder in ("model", "rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    if patch:
        with open(FAULTS / f"{patch}.patch") as text:
            subprocess.run(["patch", "-s", "-p1"], cwd=destination, stdin=text, check=True)
    return destination


def edit_bench(project, old, new):
    path = project / BENCH
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run_script(project, out_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if out_dir:
        environment["SIGNOFF_DIR"] = str(out_dir)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=project, env=environment, capture_output=True, text=True)


def assert_no_figure(done):
    assert done.returncode != 0
    for name in FIGURES:
        assert f"{name} =" not in done.stdout


# FIGURE LINES
GOOD = "wake-ups 3\nfailures = 0\nchecks = 812\nunknown_outputs = 2\n"


def test_figures_are_read():
    assert parse_figures(GOOD) == {"failures": 0, "checks": 812, "unknown_outputs": 2}


@pytest.mark.parametrize("line", ["failures = ", "failures = 1x", "failures = -1", "failures = 0.5",
                                  "failures=0", "checks = 12 13", "unknown_outputs = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        parse_figures(GOOD + line + "\n")


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=f"missing figure: {name}"):
        parse_figures(text)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_figures(GOOD + "failures = 0\n")


# CLEAN COUNTER
def test_clean_counter_passes(tmp_path):
    done = run_script(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
    assert figures["unknown_outputs"] == 0


# PLANTED SLIPS
# Each slip runs the whole bench on its own patched copy, two at a time.
@pytest.fixture(scope="module")
def slip_figures(tmp_path_factory):
    def run_slip(slip):
        folder = tmp_path_factory.mktemp(slip)
        return run(copy_project(folder / "project", slip), folder / "out")

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return dict(zip(SLIPS, pool.map(run_slip, SLIPS)))


@pytest.mark.parametrize("slip", [slip for slip in SLIPS if slip != "counter_irq_no_reset"])
def test_bench_catches_slip(slip_figures, slip):
    assert slip_figures[slip]["failures"] > 0
    assert slip_figures[slip]["checks"] >= 100


def test_reset_test_catches_missing_reset(slip_figures):
    assert slip_figures["counter_irq_no_reset"]["unknown_outputs"] > 0


# BROKEN RUNS
def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    path = project / "rtl" / "ft_wake_counter.sv"
    path.write_text(path.read_text().replace("endmodule", "  assign count_gray = ;\nendmodule"))
    done = run_script(project, tmp_path / "out")
    assert_no_figure(done)
    assert "compile failed" in done.stderr


def test_missing_source_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "model" / "ft_osc_model.sv").unlink()
    assert_no_figure(run_script(project, tmp_path / "out"))


def test_fatal_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    edit_bench(project, "\nendmodule", '\n  initial #2.0e6 $fatal(1, "stopped by the test");\nendmodule')
    done = run_script(project, tmp_path / "out")
    assert_no_figure(done)
    assert "stopped by the test" in done.stderr


def test_error_with_zero_exit_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    edit_bench(project, "\nendmodule", '\n  initial #2.0e6 $error("flagged by the test");\nendmodule')
    assert_no_figure(run_script(project, tmp_path / "out"))


def test_bench_without_a_figure_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    edit_bench(project, '$display("checks = %0d", checks);', "")
    done = run_script(project, tmp_path / "out")
    assert_no_figure(done)
    assert "missing figure: checks" in done.stderr


def test_hung_simulation_times_out(tmp_path):
    project = copy_project(tmp_path / "project")
    edit_bench(project, "\nendmodule", "\n  initial #1.0e6 forever #0;\nendmodule")
    with pytest.raises(BenchError, match="did not finish"):
        run(project, tmp_path / "out", timeout_s=5)


def test_missing_run_folder_fails():
    done = run_script(ROOT)
    assert_no_figure(done)
    assert "SIGNOFF_DIR" in done.stderr
