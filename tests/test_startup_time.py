import subprocess
import sys
from pathlib import Path

import pytest

from signals import square, write_table
from startup_time import reference_period, settled_ratio, startup_time_ms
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
