import math
import subprocess
import sys
from pathlib import Path

import pytest

import noise_run
from jitter_estimate import BIAS, GROUPS, classify, figure
from spice_netlist import flatten, is_mosfet, is_resistor, parse

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "jitter_estimate.py"
KNOWN = {"iref": 1e-10, "trim": 2e-10, "diode": 0.5e-10, "leg": 1e-10, "stage": 0.25e-10, "other": 0.5e-10}


def run_script(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"}, capture_output=True, text=True)


def shares(stdout):
    return {group: figure(stdout, f"{group}_share_pct") for group in GROUPS}


def expected_shares(output, extra=0.0):
    """White sources share the variance as their input-referred densities squared."""
    density = {group: (noise_run.GAIN * value) ** 2 for group, value in output.items()}
    density["resistor"] = density.get("resistor", 0.0) + extra
    total = sum(density.values())
    return {group: 100 * density.get(group, 0.0) / total for group in GROUPS}


# KNOWN SPLITS
def test_known_split_gives_its_shares(tmp_path):
    noise_run.write_run(tmp_path, KNOWN, resistor_share=1.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found, expected = shares(result.stdout), expected_shares(KNOWN)
    for group in GROUPS:
        assert found[group] == pytest.approx(expected[group], abs=0.02), group
    # trim's density is twice the leg's, so its share is four times the leg's
    assert found["trim"] == pytest.approx(4 * found["leg"], rel=1e-3)
    assert figure(result.stdout, "bias_share_pct") == pytest.approx(sum(expected[group] for group in BIAS), abs=0.05)


def test_swapped_sources_swap_their_shares(tmp_path):
    swapped = dict(KNOWN, leg=KNOWN["trim"], trim=KNOWN["leg"])
    noise_run.write_run(tmp_path, swapped)
    found = shares(run_script(tmp_path).stdout)
    assert found["leg"] == pytest.approx(4 * found["trim"], rel=1e-3)
    assert found["leg"] > 50


def test_silent_resistor_goes_to_its_own_group(tmp_path):
    noise_run.write_run(tmp_path, {"leg": 1e-10}, resistor_share=0.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    extra = 4 * noise_run.BOLTZMANN * noise_run.KELVIN / 30.6e6
    expected = expected_shares({"leg": 1e-10}, extra)
    assert figure(result.stdout, "resistor_share_pct") == pytest.approx(expected["resistor"], abs=0.02)
    assert figure(result.stdout, "leg_share_pct") == pytest.approx(expected["leg"], abs=0.02)


def test_flicker_share_counts_the_flicker_generators(tmp_path):
    noise_run.write_run(tmp_path, KNOWN, flicker=("trim",))
    result = run_script(tmp_path)
    assert figure(result.stdout, "flicker_share_pct") == pytest.approx(expected_shares(KNOWN)["trim"], abs=0.02)


def test_period_argument_sets_the_window(tmp_path):
    # White noise: the relative jitter goes as one over the square root of the period.
    noise_run.write_run(tmp_path, {"leg": 1e-10})
    long = figure(run_script(tmp_path).stdout, "period_jitter_pct")
    short = figure(run_script(tmp_path, "--period-us", "30.5176").stdout, "period_jitter_pct")
    assert short / long == pytest.approx(math.sqrt(125 / 30.5176), rel=0.02)
    assert run_script(tmp_path, "--period-us", "0").returncode != 0


# MISSING OR GARBLED INPUT
def test_missing_sources_fail(tmp_path):
    noise_run.write_run(tmp_path, KNOWN)
    (tmp_path / "jitter_sources.txt").unlink()
    assert run_script(tmp_path).returncode != 0
    noise_run.write_run(tmp_path, KNOWN)
    (tmp_path / "cells.spice").unlink()
    assert run_script(tmp_path).returncode != 0


def test_sources_that_do_not_add_up_fail(tmp_path):
    # a device missing from the table leaves the output noise unexplained
    noise_run.write_run(tmp_path, KNOWN, extra={"onoise_spectrum": [1.1 * math.sqrt(sum(
        value ** 2 for value in KNOWN.values()))] * len(noise_run.FREQUENCY)})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "adds to" in result.stderr


def test_device_not_in_the_macro_fails(tmp_path):
    stray = {"onoise.m.xdut.x99.msky130_fd_pr__nfet_01v8": [0.0] * len(noise_run.FREQUENCY)}
    noise_run.write_run(tmp_path, KNOWN, extra=stray)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "x99" in result.stderr


def test_garbled_or_mismatched_table_fails(tmp_path):
    noise_run.write_run(tmp_path, KNOWN)
    lines = (tmp_path / "jitter_sources.txt").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan?")
    (tmp_path / "jitter_sources.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0
    noise_run.write_run(tmp_path, KNOWN)
    leg = (tmp_path / "jitter_leg.txt").read_text().splitlines()
    (tmp_path / "jitter_leg.txt").write_text("\n".join(leg[:-40]) + "\n")
    assert run_script(tmp_path).returncode != 0


# CLASSIFICATION OF THE REAL NETLISTS
def groups_of(text, macro="foyertimer"):
    devices = flatten(parse(text), macro)
    found = classify(devices)
    counted = {}
    for device in devices:
        if is_mosfet(device.model) or is_resistor(device.model):
            counted.setdefault(found[device.path], []).append(device.path)
    return counted


def test_schematic_groups():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in ("foyertimer", "ft_iref", "ft_trim", "ft_ring", "ft_schmitt"))
    counted = groups_of(text)
    assert sorted(counted["leg"]) == ["xring.xmpl2a", "xring.xmpl2b", "xring.xmplc2a", "xring.xmplc2b"]
    assert sorted(counted["diode"]) == ["xring.xmpd0", "xring.xmpd1", "xring.xmpdc0", "xring.xmpdc1"]
    assert sorted(counted["stage"]) == ["xring.xmnr2", "xring.xmnt2", "xring.xmpt2"]
    assert sorted(counted["resistor"]) == sorted(f"xiref.xr{index}" for index in range(1, 11))
    assert "xiref.xrg" in counted["iref"]
    assert len(counted["trim"]) == 22       # input and base pairs, six legs of three
    assert all(path.startswith(("xring.", "xschmitt.")) for path in counted["other"])


def test_extracted_groups():
    path = ROOT / "build" / "pex" / "foyertimer.spice"
    assert path.is_file(), "no extraction of the macro: run make layout extract first"
    counted = groups_of(path.read_text())
    assert len(counted["leg"]) == 2 and len(counted["diode"]) == 2
    assert len(counted["stage"]) == 3
    assert len(counted["resistor"]) == 10
