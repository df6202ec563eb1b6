import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import code_step
import search_cosim
from code_step import (after_step, bounding_tau, count_error_pct, count_tolerance, mean_decay, ratio_deviations,
                       settle_periods, step_time)
from signals import write_table
from waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "code_step.py"
STEP = 200e-6
TOLERANCE = 5e-4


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


def code_wave(time, rising=True, vdd=1.8):
    return [(vdd if moment >= STEP else 0.0) if rising else (0.0 if moment >= STEP else vdd) for moment in time]


def edges_of(periods, first=10e-6):
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


# KNOWN ANSWERS
def test_count_tolerance_is_one_count():
    assert count_tolerance() == pytest.approx(1 / 2000)
    assert count_tolerance(32.768, 16, 4.0) == pytest.approx(1 / 1953)


def test_settle_counts_edges_to_the_first_period_that_holds():
    settled = 100e-6
    whole = [90e-6, 99e-6, 99.9e-6, 100.04e-6] + [settled] * 12
    # The fourth period is the first within 0.05 %, so the count may start at the fourth edge.
    assert settle_periods(whole, settled, TOLERANCE) == 4
    assert settle_periods(whole, settled, 2e-3) == 3


def test_late_excursion_counts():
    settled = 100e-6
    whole = [90e-6] + [settled] * 6 + [100.06e-6] + [settled] * 8
    assert settle_periods(whole, settled, TOLERANCE) == 9


def test_overshoot_on_either_side_counts():
    settled = 100e-6
    assert settle_periods([settled] * 3 + [99.9e-6] + [settled] * 10, settled, TOLERANCE) == 5
    assert settle_periods([settled] * 3 + [100.1e-6] + [settled] * 10, settled, TOLERANCE) == 5


# The count starts at the first rising edge 1 ms or more after the step.
def test_count_window_starts_after_the_settling_time():
    settled = 100e-6
    early = [50e-6] * 20 + [101e-6] * 4 + [settled] * 6
    # edges from 10 us: the twentieth period ends at 1010 us, the first edge after 1 ms
    assert count_error_pct(edges_of(early), settled, 1e-3, 4) == pytest.approx(1.0)
    assert count_error_pct(edges_of(early), settled, 1e-3, 2) == pytest.approx(1.0)
    assert count_error_pct(edges_of([50e-6] * 20 + [settled] * 10), settled, 1e-3, 4) == pytest.approx(0.0, abs=1e-9)
    # one edge earlier, the window takes in a short period
    assert count_error_pct(edges_of(early), settled, 0.95e-3, 4) == pytest.approx(11.75)


def test_count_window_past_the_data_fails():
    with pytest.raises(WaveformError):
        count_error_pct(edges_of([100e-6] * 12), 100e-6, 1e-3, 4)


def test_step_and_periods_from_waveforms():
    periods = [80e-6, 90e-6, 95e-6] + [100e-6] * 16
    time, clk = clock_from_periods(periods)
    edges, whole, settled = after_step(time, clk, code_wave(time), 1.8)
    assert settled == pytest.approx(100e-6, rel=1e-6)
    assert whole[:3] == pytest.approx([80e-6, 90e-6, 95e-6], rel=1e-4)
    assert edges[0] == pytest.approx(10e-6, rel=1e-3)
    assert step_time(time, code_wave(time, rising=False), 1.8) == pytest.approx(STEP, rel=1e-3)


# STEP RESPONSE
# codes 0 and 63 at 180 and 100 us: K = 80 us / (1 / 0.70 - 1 / 1.33) = 118.22 us, T0 = 11.11 us
PERIOD_LOW, PERIOD_HIGH = 180e-6, 100e-6


def law():
    k = (PERIOD_LOW - PERIOD_HIGH) / (1 / 0.70 - 1 / 1.33)
    return PERIOD_HIGH - k / 1.33, k


def periods_for(shares, ratio_from, ratio_to):
    t0, k = law()
    return [t0 + k / (ratio_to + share * (ratio_from - ratio_to)) for share in shares]


def test_ratio_deviations_give_back_the_share():
    shares = [-0.3, -0.1, 0.02, 0.0]
    up = periods_for(shares, 0.70, 1.33)
    found = ratio_deviations(edges_of(up), up, PERIOD_LOW, PERIOD_HIGH, 0, 63)
    assert [share for _, _, share in found] == pytest.approx(shares, abs=1e-9)
    assert found[1][:2] == pytest.approx((10e-6 + up[0], 10e-6 + up[0] + up[1]))
    down = periods_for(shares, 1.33, 0.70)
    found = ratio_deviations(edges_of(down), down, PERIOD_HIGH, PERIOD_LOW, 63, 0)
    assert [share for _, _, share in found] == pytest.approx(shares, abs=1e-9)
    # an overshoot of the up step runs short, one of the down step long
    assert up[0] < PERIOD_HIGH and down[0] > PERIOD_LOW


def test_settled_periods_that_do_not_fall_fail():
    with pytest.raises(WaveformError, match="do not fall"):
        ratio_deviations(edges_of([100e-6]), [100e-6], PERIOD_HIGH, PERIOD_LOW, 0, 63)


def test_mean_decay():
    assert mean_decay(0.0, 1e-9, 100e-6) == pytest.approx(1.0, rel=1e-4)
    assert mean_decay(100e-6, 300e-6, 100e-6) == pytest.approx(0.5 * (math.exp(-1) - math.exp(-3)))


@pytest.mark.parametrize("tau", [50e-6, 100e-6, 200e-6])
def test_bounding_tau_gives_back_a_whole_step_decay(tau):
    windows = [(10e-6, 110e-6), (110e-6, 210e-6), (210e-6, 310e-6)]
    deviations = [(start, end, -mean_decay(start, end, tau)) for start, end in windows]
    found, sign = bounding_tau(deviations)
    assert found == pytest.approx(tau, rel=1e-6)
    assert sign == -1


def test_bounding_tau_takes_the_slowest_period_in_either_order():
    slow = (110e-6, 210e-6, mean_decay(110e-6, 210e-6, 150e-6))
    fast = (210e-6, 310e-6, mean_decay(210e-6, 310e-6, 80e-6))
    assert bounding_tau([slow, fast])[0] == pytest.approx(150e-6, rel=1e-6)
    assert bounding_tau([fast, slow])[0] == pytest.approx(150e-6, rel=1e-6)


def test_sign_is_that_of_the_last_period():
    # a first period that lags, then an overshoot, as after the step from code 63 to 0
    assert bounding_tau([(10e-6, 150e-6, 0.27), (150e-6, 330e-6, -0.04)])[1] == -1
    assert bounding_tau([(10e-6, 150e-6, -0.27), (150e-6, 330e-6, 0.04)])[1] == 1


@pytest.mark.parametrize("deviations", [[], [(10e-6, 100e-6, -1.2)]])
def test_bounding_tau_without_a_first_order_answer_fails(deviations):
    with pytest.raises(WaveformError):
        bounding_tau(deviations)


# FAILURES
def test_no_settled_run_at_the_end_fails():
    settled = 100e-6
    with pytest.raises(WaveformError):
        settle_periods([90e-6] * 12 + [settled] * 3, settled, TOLERANCE)


def test_two_steps_fail():
    time = [index * 1e-6 for index in range(500)]
    code = [1.8 if 100 <= index < 300 else 0.0 for index in range(500)]
    with pytest.raises(WaveformError):
        step_time(time, code, 1.8)


def test_short_window_fails():
    time, clk = clock_from_periods([100e-6] * 5)
    with pytest.raises(WaveformError):
        after_step(time, clk, code_wave(time), 1.8)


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
                [time, resample(up_time, up), resample(down_time, down), code_wave(time), code_wave(time, False),
                 [1.8] * len(time)])


def run_script(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def decaying_periods(tau, ratio_from, ratio_to, count=24):
    """Periods after a step whose ratio overshoots by the whole step and decays with tau."""
    t0, k = law()
    periods, start = [], 10e-6
    for _ in range(count):
        period = PERIOD_HIGH
        for _ in range(50):
            share = -mean_decay(start, start + period, tau)
            period = t0 + k / (ratio_to + share * (ratio_from - ratio_to))
        periods.append(period)
        start += period
    return periods


TAUS = {"slow": 150e-6, "fast": 60e-6}


def run_with(tmp_path, slow_side, *options):
    other = "down" if slow_side == "up" else "up"
    taus = {slow_side: TAUS["slow"], other: TAUS["fast"]}
    write_run(tmp_path, decaying_periods(taus["up"], 0.70, 1.33), decaying_periods(taus["down"], 1.33, 0.70))
    result = run_script(tmp_path, *options)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("slow_side", ["up", "down"])
def test_script_takes_the_worse_direction(tmp_path, slow_side):
    found = run_with(tmp_path, slow_side)
    other = "down" if slow_side == "up" else "up"
    assert found[f"step_tau_{slow_side}_us"] == pytest.approx(150, rel=2e-3)
    assert found[f"step_tau_{other}_us"] == pytest.approx(60, rel=2e-3)
    assert found["step_tau_us"] == found[f"step_tau_{slow_side}_us"]
    assert found[f"step_sign_{slow_side}"] == -1
    assert found[f"settle_periods_{slow_side}"] > found[f"settle_periods_{other}"]
    assert found["settle_periods"] == found[f"settle_periods_{slow_side}"]
    assert found[f"count_error_{slow_side}_pct"] > found[f"count_error_{other}_pct"]
    assert found["count_error_pct"] == found[f"count_error_{slow_side}_pct"]


def test_script_settle_and_periods_move_the_count(tmp_path):
    found = run_with(tmp_path, "up", "--settle-us", "0", "--periods", "2")
    assert found["count_error_up_pct"] > 5
    assert found["count_error_pct"] == max(found["count_error_up_pct"], found["count_error_down_pct"])


def test_script_fails_without_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_periods" not in result.stdout


# The bench sizes the search's settling, so it must judge the count the search makes.
def test_bench_judges_the_search_as_built():
    rtl = (ROOT / "rtl" / "ft_trim_search.sv").read_text()
    wrapper = (ROOT / "tb" / "ft_trim_search_cosim.sv").read_text()
    bench = (ROOT / "tb" / "ft_trim_search_tb.sv").read_text()
    settings = search_cosim.Settings()
    assert (code_step.SETTLE_US, code_step.PERIODS, code_step.REF_MHZ) == (settings.settle_us, settings.periods,
                                                                          settings.ref_mhz)
    assert int(re.search(r"parameter int\s+PERIODS\s*=\s*(\d+)", rtl)[1]) == code_step.PERIODS
    assert int(re.search(r"parameter int\s+SETTLE\s*=\s*(\d+)", wrapper)[1]) == settings.settle
    assert float(re.search(r"localparam real\s+SETTLE_US\s*=\s*([0-9.]+)", bench)[1]) == code_step.SETTLE_US
