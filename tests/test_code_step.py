import subprocess
import sys
from pathlib import Path

import pytest

from code_step import after_step, count_error_pct, settle_periods, step_time
from signals import write_table
from waveform import WaveformError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "code_step.py"
STEP = 200e-6


def clock_from_periods(periods, start=STEP + 10e-6, vdd=1.8, edge=1e-9):
    """A clock that rises at start and then after each given period, high for a third of each."""
    time, value = [0.0, STEP - edge, STEP], [0.0, 0.0, 0.0]
    moment = start
    for period in periods:
        time += [moment - edge, moment, moment + period / 3 - edge, moment + period / 3]
        value += [0.0, vdd, vdd, 0.0]
        moment += period
    time += [moment - edge, moment]
    value += [0.0, vdd]
    return time, value


def code_step(time, rising=True, vdd=1.8):
    return [(vdd if moment >= STEP else 0.0) if rising else (0.0 if moment >= STEP else vdd) for moment in time]


# KNOWN ANSWERS
def test_settle_counts_edges_to_the_first_period_that_holds():
    settled = 100e-6
    whole = [90e-6, 99e-6, 99.9e-6, 100.04e-6] + [settled] * 12
    # The fourth period is the first within 0.05 %, so the count may start at the fourth edge.
    assert settle_periods(whole, settled) == 4


def test_late_excursion_counts():
    settled = 100e-6
    whole = [90e-6] + [settled] * 6 + [100.06e-6] + [settled] * 8
    assert settle_periods(whole, settled) == 9


def test_overshoot_on_either_side_counts():
    settled = 100e-6
    assert settle_periods([settled] * 3 + [99.9e-6] + [settled] * 10, settled) == 5
    assert settle_periods([settled] * 3 + [100.1e-6] + [settled] * 10, settled) == 5


def test_count_window_starts_at_the_eighth_edge():
    settled = 100e-6
    whole = [50e-6] * 7 + [101e-6, 101e-6, 101e-6, 101e-6] + [settled] * 6
    assert count_error_pct(whole, settled) == pytest.approx(1.0)
    assert count_error_pct([50e-6] * 6 + [settled] * 11, settled) == pytest.approx(0.0, abs=1e-9)


def test_step_and_periods_from_waveforms():
    periods = [80e-6, 90e-6, 95e-6] + [100e-6] * 16
    time, clk = clock_from_periods(periods)
    whole, settled = after_step(time, clk, code_step(time), 1.8)
    assert settled == pytest.approx(100e-6, rel=1e-6)
    assert whole[:3] == pytest.approx([80e-6, 90e-6, 95e-6], rel=1e-4)
    assert step_time(time, code_step(time, rising=False), 1.8) == pytest.approx(STEP, rel=1e-3)


# FAILURES
def test_no_settled_run_at_the_end_fails():
    settled = 100e-6
    with pytest.raises(WaveformError):
        settle_periods([90e-6] * 12 + [settled] * 3, settled)


def test_two_steps_fail():
    time = [index * 1e-6 for index in range(500)]
    code = [1.8 if 100 <= index < 300 else 0.0 for index in range(500)]
    with pytest.raises(WaveformError):
        step_time(time, code, 1.8)


def test_short_window_fails():
    time, clk = clock_from_periods([100e-6] * 8)
    with pytest.raises(WaveformError):
        after_step(time, clk, code_step(time), 1.8)


# SCRIPT
def write_run(folder, up_periods, down_periods):
    up_time, up = clock_from_periods(up_periods)
    down_time, down = clock_from_periods(down_periods)
    # one time axis for both clocks
    time = sorted(set(up_time) | set(down_time))

    def resample(source_time, source):
        values, index = [], 0
        for moment in time:
            while index + 1 < len(source_time) and source_time[index + 1] <= moment:
                index += 1
            values.append(source[index] if moment >= source_time[0] else 0.0)
        return values

    write_table(folder / "code_step.txt", ["time", "v(clkup)", "v(clkdown)", "v(codeup)", "v(codedown)", "v(vsup)"],
                [time, resample(up_time, up), resample(down_time, down), code_step(time), code_step(time, False),
                 [1.8] * len(time)])


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


@pytest.mark.parametrize("slow_side", ["up", "down"])
def test_script_takes_the_worse_direction(tmp_path, slow_side):
    slow = [80e-6] * 6 + [100e-6] * 12
    fast = [80e-6] * 2 + [100e-6] * 16
    write_run(tmp_path, slow if slow_side == "up" else fast, fast if slow_side == "up" else slow)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert f"settle_periods_{slow_side} = 7" in lines
    assert "settle_periods = 7" in lines


def test_script_fails_without_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_periods" not in result.stdout


# The bench sizes the search's settling, so it must judge the count the search makes.
def test_bench_judges_the_search_as_built():
    import re

    import code_step
    import search_cosim

    rtl = (Path(__file__).resolve().parent.parent / "rtl" / "ft_trim_search.sv").read_text()
    defaults = dict(re.findall(r"parameter int\s+(PERIODS|SETTLE)\s*=\s*(\d+)", rtl))
    assert (code_step.SETTLE, code_step.PERIODS) == (search_cosim.SETTLE, search_cosim.PERIODS)
    assert (int(defaults["SETTLE"]), int(defaults["PERIODS"])) == (code_step.SETTLE, code_step.PERIODS)
