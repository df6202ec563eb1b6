import bisect
import subprocess
import sys
from pathlib import Path

import pytest

from signals import square, write_table
from startup_time import reference_period, settled_ratio, settling_time_ms, startup_time_ms
from waveform import WaveformError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "startup_time.py"
PERIOD = 125e-6


def ramped_clock(fast_until, stop=2.5e-3):
    """Three times the frequency until fast_until, then the normal period."""
    fast_time, fast = square(PERIOD / 3, 1 / 3, fast_until, step=PERIOD / 600)
    slow_time, slow = square(PERIOD, 1 / 3, stop - fast_until, step=PERIOD / 600)
    time = fast_time + [fast_until + moment for moment in slow_time[1:]]
    return time, fast + slow[1:]


def test_start_time_after_symmetric_mode():
    time, clk = ramped_clock(1.0e-3)
    _, reference_clk = square(PERIOD, 1 / 3, time[-1] + 1e-9, step=PERIOD / 600)
    reference = reference_period(time, reference_clk[:len(time)], 1.8)
    assert reference == pytest.approx(PERIOD, rel=1e-3)
    assert startup_time_ms(time, clk, reference, 1.8) == pytest.approx(1.0 + 0.125, abs=0.01)
    assert settled_ratio(time, clk, reference, 1.8) == pytest.approx(1.0, abs=0.01)


def test_stuck_symmetric_mode_fails_and_shows_ratio():
    time, clk = square(PERIOD / 3, 1 / 3, 2.5e-3, step=PERIOD / 600)
    assert settled_ratio(time, clk, PERIOD, 1.8) == pytest.approx(1 / 3, rel=1e-3)
    with pytest.raises(WaveformError):
        startup_time_ms(time, clk, PERIOD, 1.8)


def test_half_swing_periods_do_not_count():
    time, clk = square(PERIOD, 1 / 3, 2.0e-3, step=PERIOD / 600)
    clk = [value * (0.5 if moment < 1.0e-3 else 1.0) for moment, value in zip(time, clk)]
    assert startup_time_ms(time, clk, PERIOD, 1.8) > 1.0


def run_script(tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, clk = ramped_clock(0.5e-3)
    _, reference_clk = square(PERIOD, 1 / 3, time[-1] + 1e-9, step=PERIOD / 600)
    write_table(tmp_path / "startup.txt", ["time", "v(clk)", "v(clkref)", "v(vsupref)"],
                [time, clk, reference_clk[:len(time)], [1.8] * len(time)])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "time_ms = 0.62" in result.stdout
    assert "period_ratio = 1.00" in result.stdout


def test_script_fails_without_data(tmp_path):
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "startup.txt").write_text("time v(clk)\n0 0\n1e-6 0\n")
    assert run_script(tmp_path).returncode != 0


# SETTLING TO 0.1 %
def clock_from_rises(rises, vdd=1.8, edge=20e-9):
    """Piecewise-linear clock rising at each given time and high for a third of each period."""
    time, value = [0.0], [0.0]
    for begin, end in zip(rises, rises[1:]):
        fall = begin + (end - begin) / 3
        time += [begin, begin + edge, fall, fall + edge]
        value += [0.0, vdd, vdd, 0.0]
    time += [rises[-1], rises[-1] + edge, rises[-1] + 10e-6]
    value += [0.0, vdd, vdd]
    return time, value


def settling_rises(count=20, first=60e-6, deficit=0.5, ratio=0.6):
    """Periods that approach PERIOD as PERIOD (1 - deficit ratio**k), after a first rise."""
    rises = [first]
    for index in range(count):
        rises.append(rises[-1] + PERIOD * (1 - deficit * ratio ** index))
    return rises


def test_settling_time_of_a_known_approach():
    # 0.5 x 0.6**12 is 0.109 % short and 0.5 x 0.6**13 is 0.065 %, so the clock settles at the end of period 12.
    rises = settling_rises()
    time, clk = clock_from_rises(rises)
    assert settling_time_ms(time, clk, PERIOD, 1.8) == pytest.approx(rises[13] * 1e3, abs=2e-5)
    # A reference 0.04 % longer keeps period 13 out of the band, and one 0.04 % shorter lets period 12 in.
    assert settling_time_ms(time, clk, PERIOD * 1.0004, 1.8) == pytest.approx(rises[14] * 1e3, abs=2e-5)
    assert settling_time_ms(time, clk, PERIOD * 0.9996, 1.8) == pytest.approx(rises[12] * 1e3, abs=2e-5)


@pytest.mark.parametrize("excursion", [1.0015, 0.9985])
def test_a_late_period_off_the_band_moves_settling(excursion):
    rises = settling_rises()
    steps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    steps[16] = PERIOD * excursion
    late = [rises[0]]
    for step in steps:
        late.append(late[-1] + step)
    time, clk = clock_from_rises(late)
    assert settling_time_ms(time, clk, PERIOD, 1.8) == pytest.approx(late[17] * 1e3, abs=2e-5)


def test_settling_needs_three_periods_after_it():
    rises = settling_rises(count=16)
    time, clk = clock_from_rises(rises)
    assert settling_time_ms(time, clk, PERIOD, 1.8) == pytest.approx(rises[13] * 1e3, abs=2e-5)
    time, clk = clock_from_rises(rises[:16])
    with pytest.raises(WaveformError, match="2 periods within 0.1 %"):
        settling_time_ms(time, clk, PERIOD, 1.8)


def write_settling_run(folder, rises):
    """The ramped clock of rises and a reference of exactly PERIOD on one merged time axis."""
    time, clk = clock_from_rises(rises)
    reference_time, reference_clk = clock_from_rises([rises[0] + index * PERIOD for index in range(len(rises))])
    merged = sorted(set(time) | set(reference_time))
    write_table(folder / "startup.txt", ["time", "v(clk)", "v(clkref)", "v(vsupref)"],
                [merged, [clk_at(time, clk, moment) for moment in merged],
                 [clk_at(reference_time, reference_clk, moment) for moment in merged], [1.8] * len(merged)])


def test_script_prints_settling(tmp_path):
    rises = settling_rises()
    write_settling_run(tmp_path, rises)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    settle = float(result.stdout.split("settle_ms = ")[1].split()[0])
    assert settle == pytest.approx(rises[13] * 1e3, abs=2e-4)


def test_script_fails_when_the_clock_has_not_settled(tmp_path):
    write_settling_run(tmp_path, settling_rises(count=15))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_ms" in result.stderr and "settle_ms =" not in result.stdout
    assert "time_ms = " in result.stdout


def clk_at(time, clk, moment):
    """Linear interpolation of a piecewise-linear clock."""
    index = bisect.bisect_right(time, moment)
    if index >= len(time):
        return clk[-1]
    if index == 0:
        return clk[0]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1]) if time[index] > time[index - 1] else 0.0
    return clk[index - 1] + share * (clk[index] - clk[index - 1])
