import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

import pex_netlist

ROOT = Path(__file__).absolute().parents[1]
CASE = ROOT / "tests" / "cases" / "pex_magic.spice"
BUILD = ROOT / "build"


def elements(text):
    found = {}
    for line in text.splitlines():
        if line[:1].lower() == "x":
            name, nodes, model, params = pex_netlist.parse_element(line, 0)
            found[name] = (nodes, model, params)
    return found


# KNOWN ANSWERS
def test_parallel_units_merge_in_either_orientation():
    merged = elements(pex_netlist.convert(CASE.read_text()))
    nodes, model, params = merged["X0"]
    assert nodes == ["xa", "iin", "vss", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"
    # X1 is written source first, so its ad is X0's as: drain areas 0.29, 0.5 and 0.3 average 0.3633
    assert float(params["ad"]) == pytest.approx((0.29 + 0.5 + 0.3) / 3)
    assert float(params["as"]) == pytest.approx((0.29 + 0.1 + 0.0) / 3)
    # X2's source perimeter is written 1.5k, as Magic writes a long one
    assert float(params["ps"]) == pytest.approx((2.58 + 1 + 1500) / 3)
    assert "X1" not in merged and "X2" not in merged


def test_units_on_other_nets_or_sizes_stay_apart():
    merged = elements(pex_netlist.convert(CASE.read_text()))
    for name in ("X3", "X4", "X5"):
        assert "m" not in merged[name][2], name
    assert merged["X4"][2]["w"] == "2"


def test_resistor_lengths_carry_the_coefficient_and_nothing_else_changes():
    text = pex_netlist.convert(CASE.read_text())
    merged = elements(text)
    assert merged["X6"][2] == {"w": "0.35", "l": "{108.625*xhigh_tc}"}
    assert merged["X7"][2] == {"l": "{100*xhigh_tc}"}
    assert merged["X8"][2] == {"l": "15", "w": "15"} and "X9" in merged
    assert "Cw0 iin vss 1.5e-15" in text.splitlines()
    assert text.splitlines().index(pex_netlist.NOMINAL_FACTOR) < text.splitlines().index(".subckt cell vdd vss iin iout")


def test_no_nominal_factor_without_a_resistor():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "res_xhigh_po" not in line)
    assert pex_netlist.NOMINAL_FACTOR not in pex_netlist.convert(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X5 iout iin xa vss", "X5 iout iin xa"), "four nodes"),
    (lambda text: text.replace("w=2 l=20", "w=2 l=twenty"), "not a number"),
    (lambda text: text.replace("X6 ra rb vss sky130_fd_pr__res_xhigh_po w=0.35 l=108.625",
                               "X6 ra rb vss sky130_fd_pr__res_xhigh_po w=0.35"), "no length"),
    (lambda text: text.replace(".subckt cell", "* no cell"), "no .subckt"),
    (lambda text: text.replace("X3 xb iin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58",
                               "X3 xb iin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd="), "key=value"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(pex_netlist.NetlistError, match=message):
        pex_netlist.convert(change(CASE.read_text()))


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "pex_netlist.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "none.spice" in done.stderr
    assert not (tmp_path / "out.spice").exists()


# THE MACRO AS BUILT
def built(cell):
    magic, project = BUILD / "extracted" / f"{cell}.spice", BUILD / "pex" / f"{cell}.spice"
    for path in (magic, project):
        assert path.is_file(), f"{path} is missing: run make layout extract first"
    return magic.read_text(), project.read_text()


def expanded(text):
    """Every MOSFET, resistor and other line with merged instances counted back to their units."""
    devices, others = Counter(), Counter()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line[:1].lower() != "x":
            others[line.strip()] += 1
            continue
        name, nodes, model, params = pex_netlist.parse_element(line, 0)
        count = int(params.pop("m", "1"))
        assert params.pop("mult", str(count)) == str(count), line
        for key in pex_netlist.JUNCTION_KEYS:
            params.pop(key, None)
        if model.startswith(pex_netlist.RESISTOR_MODEL):
            params["l"] = params["l"].replace("*xhigh_tc}", "").lstrip("{")
        channel = tuple(sorted((nodes[0], nodes[2]))) if pex_netlist.is_mosfet(model) else tuple(nodes)
        key = (model, channel, tuple(nodes[1:2] + nodes[3:]) if pex_netlist.is_mosfet(model) else (),
               tuple(sorted(params.items())))
        devices[key] += count
    return devices, others


@pytest.mark.parametrize("cell", ["foyertimer", "ft_iref", "ft_trim"])
def test_project_netlist_differs_from_magic_only_in_lengths_and_merged_units(cell):
    magic, project = built(cell)
    magic_devices, magic_others = expanded(magic)
    project_devices, project_others = expanded(project)
    assert project_devices == magic_devices
    if "res_xhigh_po" in magic:
        project_others[pex_netlist.NOMINAL_FACTOR] -= 1
        project_others += Counter()
    assert project_others == magic_others
    lengths = re.findall(r"sky130_fd_pr__res_xhigh_po\S* .*\bl=(\S+)", project)
    assert lengths and all(length.endswith("*xhigh_tc}") for length in lengths)


def test_macro_simulates_no_more_instances_than_its_schematic():
    _, project = built("foyertimer")
    mosfets = [line for line in project.splitlines() if re.search(r"sky130_fd_pr__[np]fet_01v8\b", line)]
    # The schematic writes 84 MOSFET instances in all, some with m; the extraction adds dummies and
    # splits fingers, which merging puts back. 472 unmerged units would run about five times slower.
    assert len(mosfets) <= 140, f"{len(mosfets)} MOSFET instances in the macro's netlist"
