import tomllib
from pathlib import Path

import pytest

from char_measure import xhigh_tc

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "benches" / "crossings_corners.toml", ROOT / "signoff" / "crossings.toml",
           ROOT / "signoff" / "foyertimer.limits.toml", ROOT / "signoff" / "ft_ring.toml"]
CROSSING_SETS = [ROOT / "benches" / "crossings_all.toml", ROOT / "benches" / "crossings_all_32k.toml"]


# CONFIGURATIONS
def corners(path):
    return tomllib.loads(path.read_text())["corner"]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_every_corner_restores_the_resistor_coefficient(path):
    for corner in corners(path):
        res = corner.get("res", "typ")
        assert corner.get("cap", "typ") == res, corner["name"]
        assert corner["params"]["xhigh_tc"] == pytest.approx(xhigh_tc(corner["temp"], res), abs=1e-5), corner["name"]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_supply_and_temperature_within_the_specification(path):
    for corner in corners(path):
        assert 1.62 <= corner["vdd"] <= 1.98, corner["name"]
        assert 0 <= corner["temp"] <= 70, corner["name"]


@pytest.mark.parametrize("path", CROSSING_SETS, ids=lambda path: path.name)
def test_both_macros_take_the_same_crossings(path):
    config = tomllib.loads(path.read_text())
    assert config["include"] == "benches/crossings_corners.toml"
    assert "corner" not in config
