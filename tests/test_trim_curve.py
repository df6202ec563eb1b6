import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "scripts"))
import char  # noqa: E402
import trim_curve  # noqa: E402

SCRIPT = ROOT / "scripts" / "trim_curve.py"


class RecordingBench:
    def __init__(self, target_us=125.0):
        self.target_us = target_us

    def periods_at(self, points):
        self.points = points
        return [100.0 + code for code, *_ in points]


@pytest.mark.parametrize("target_us", [125.0, 1e3 / 32.768])
def test_end_codes_use_the_char_window(target_us):
    # the same window as char's end codes, so codes 0 and 63 repeat char's runs
    bench = RecordingBench(target_us)
    trim_curve.measure_curve(bench)
    windows = {code: window for code, _, _, window in bench.points}
    for code in (0, 63):
        assert windows[code] == pytest.approx(char.first_window_us(code, target_us))
    assert windows[0] == pytest.approx(125.0 * 0.98 / 0.70 * 1.6 * target_us / 125.0)
    assert windows[0] > windows[63]


def test_table_rows(tmp_path):
    path = tmp_path / "curve.csv"
    trim_curve.write_table(path, "tt", {63: 94.5, 0: 169.25})
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["corner", "code", "vdd", "temp", "period_us"]
    assert rows[1:] == [["tt", "0", "1.8", "27", "169.250000"], ["tt", "63", "1.8", "27", "94.500000"]]


@pytest.mark.parametrize("drop", ["SIGNOFF_CORNER", "SIGNOFF_HEADER"])
def test_command_fails_without_its_environment(tmp_path, drop):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_RES": "typ", "PATH": "/usr/bin:/bin"}
    del environment[drop]
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "period_code" not in done.stdout
    assert not (tmp_path / trim_curve.TABLE).exists()
