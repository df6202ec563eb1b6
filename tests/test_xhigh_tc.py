import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "spice" / "ft_iref.spice"
CASE = ROOT / "tests" / "cases" / "xhigh_tc_resistance.sp"

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# Factors of the kit's card at 0 and 70 C for 2 kOhm/sq
FACTORS = [1.06344, 0.89432]


def model_header():
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in MODEL_FILES if not (combined / name).is_file()]
    assert not missing, f"kit model files not found under {combined}: {missing}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    lines.append(".temp 27")
    return lines


def run_case(tmp_path, factor):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    title, body = CASE.read_text().split("\n", 1)
    deck = [title] + model_header()
    if factor is not None:
        deck.append(f".param xhigh_tc={factor}")
    deck.append(f".include {CELL}")
    deck.append(body)
    path = tmp_path / f"xhigh_tc_{factor}.sp"
    path.write_text("\n".join(deck))
    result = subprocess.run(
        ["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path
    )
    found = re.findall(r"^rref_ohm = (\S+)", result.stdout, re.MULTILINE)
    return (float(found[0]) if found else None), result.stdout + result.stderr


def test_cell_leaves_xhigh_tc_to_the_corner():
    text = CELL.read_text()
    assert not re.search(r"^\s*\.param\s+xhigh_tc\b", text, re.MULTILINE | re.IGNORECASE)
    segments = re.findall(r"^xr\d+ .*sky130_fd_pr__res_xhigh_po.*$", text, re.MULTILINE)
    assert len(segments) == 10
    for line in segments:
        assert "l={LENGTH*xhigh_tc}" in line


@pytest.mark.parametrize("factor", FACTORS)
def test_resistance_scales_by_factor(tmp_path, factor):
    nominal, _ = run_case(tmp_path, 1.0)
    scaled, _ = run_case(tmp_path, factor)
    assert nominal is not None and scaled is not None
    assert 25e6 < nominal < 40e6
    assert abs(scaled / nominal - factor) < 1e-3


def test_missing_xhigh_tc_gives_no_resistance(tmp_path):
    value, log = run_case(tmp_path, None)
    assert value is None
    assert "Undefined parameter [xhigh_tc]" in log
