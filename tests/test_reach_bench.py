import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "reach.sp"

# A clock whose frequency follows the trim pins stands in for the oscillator, so the
# bench's own measurement and arithmetic are checked against known frequencies.
CLOCK = "bclk clk 0 v = 0.9 + 0.9*tanh(50*sin(6.283185*({low} + ({high} - {low})*v(trim5)/1.8)*time))"


def run_bench(tmp_path, low_hz, high_hz):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    kept = [line for line in BENCH.read_text().splitlines()
            if not line.lower().startswith((".include", "xdut", "xload", ".ic"))]
    deck = [kept[0], ".param vdd=1.8", CLOCK.format(low=low_hz, high=high_hz)] + kept[1:]
    path = tmp_path / "reach.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def test_reach_from_known_frequencies(tmp_path):
    result, figures = run_bench(tmp_path, 7.5e3, 9.0e3)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["freq_code0_khz"] == pytest.approx(7.5, rel=1e-3)
    assert figures["freq_code63_khz"] == pytest.approx(9.0, rel=1e-3)
    assert figures["reach_low_pct"] == pytest.approx(6.25, abs=0.02)
    assert figures["reach_high_pct"] == pytest.approx(12.5, abs=0.02)


def test_reach_short_of_target_is_negative(tmp_path):
    result, figures = run_bench(tmp_path, 8.4e3, 7.6e3)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["reach_low_pct"] == pytest.approx(-5.0, abs=0.02)
    assert figures["reach_high_pct"] == pytest.approx(-5.0, abs=0.02)


def test_stopped_clock_gives_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, 7.5e3, 0.0)
    assert result.returncode != 0
    assert "reach_low_pct" not in figures and "reach_high_pct" not in figures
