import math
import subprocess
import sys
from pathlib import Path

import noise_run
from jitter_estimate import figure

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "jitter_estimate.py"


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"},
                          capture_output=True, text=True)


def write_run(folder, resistor_share, log=noise_run.LOG):
    """White 1e-13 A/rtHz into the trigger node, all of it from the charging leg."""
    noise_run.write_run(folder, {"leg": 1e-10}, resistor_share, log=log)


def test_noisy_resistor_is_not_added(tmp_path):
    write_run(tmp_path, 1.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "resistor_noise_share") == 1.0
    # White 1e-13 A/rtHz over one 125 us window: sqrt(S T / 2) / Ileg / T.
    expected = 100 * math.sqrt(1e-26 * 125e-6 / 2) / 9.8e-9 / 125e-6
    assert abs(figure(result.stdout, "period_jitter_pct") / expected - 1) < 0.03


def test_silent_resistor_adds_its_noise(tmp_path):
    write_run(tmp_path, 0.0)
    quiet = run_script(tmp_path)
    assert "silent" in quiet.stdout
    write_run(tmp_path, 1.0)
    noisy = run_script(tmp_path)
    assert figure(quiet.stdout, "period_jitter_pct") > figure(noisy.stdout, "period_jitter_pct")


def test_missing_or_garbled_input_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, 1.0, log="ileg_na = 9.8\nrcheck_mohm = 0.737\n")
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, 1.0, log="ileg_na = 9.8\nileg_na = 9.9\nrcheck_mohm = 0.737\nrref_mohm = 30.6\n")
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, 1.0)
    (tmp_path / "jitter_leg.txt").write_text("frequency inoise_spectrum\n1 x\n2 3\n")
    assert run_script(tmp_path).returncode != 0
