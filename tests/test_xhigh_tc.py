import re
import shutil
import subprocess
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "spice" / "ft_iref.spice"
CASE = ROOT / "tests" / "cases" / "xhigh_tc_resistance.sp"

# Factors of the kit's card at 0 and 70 C for 2 kOhm/sq
FACTORS = [1.06344, 0.89432]


def model_header():
    return kit.model_header() + [".temp 27"]


def test_missing_pdk_root_fails_loudly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        model_header()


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


# THE COEFFICIENT ON THE EXTRACTED REFERENCE
# A short run at 70 C against 27 C, each with its own xhigh_tc, shows the project's extracted
# ft_iref moving as the schematic does, and Magic's own netlist, which draws each strip at its
# drawn length, not moving by the factor at all.
HOT_CASE = ROOT / "tests" / "cases" / "iref_hot.sp"
HOT_POINTS = ((27, 0.99507), (70, 0.89432))


def hot_current(tmp_path, netlist, temp, factor):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    assert netlist.is_file(), f"{netlist} is missing: run make layout extract first"
    title, body = HOT_CASE.read_text().split("\n", 1)
    # The project's netlist carries the nominal factor, so the point's factor must come after it.
    lines = [title] + kit.model_header() + [
        f".include {netlist}", f".include {ROOT / 'spice' / 'ft_trim.spice'}",
        f".temp {temp}", f".param xhigh_tc={factor}", ".options gmin=1e-15 rshunt=1e12", body]
    path = tmp_path / f"hot_{netlist.parent.name}_{temp}.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    found = re.findall(r"^iref_na = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0])


def hot_ratio(tmp_path, netlist):
    (cold_temp, cold_factor), (hot_temp, hot_factor) = HOT_POINTS
    return hot_current(tmp_path, netlist, hot_temp, hot_factor) / hot_current(tmp_path, netlist, cold_temp, cold_factor)


def test_extracted_reference_moves_with_temperature_as_the_schematic(tmp_path):
    schematic = hot_ratio(tmp_path, CELL)
    project = hot_ratio(tmp_path, ROOT / "build" / "pex" / "ft_iref.spice")
    magic = hot_ratio(tmp_path, ROOT / "build" / "extracted" / "ft_iref.spice")
    assert project == pytest.approx(schematic, abs=0.005)
    # Without the factor the resistor stays 10 % high at 70 C, so the current falls about that much further.
    assert magic < schematic - 0.05
