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
    assert merged["X14"][2] == {"l": "{108.625*xhigh_tc}"}
    assert merged["X8"][2] == {"l": "15", "w": "15"} and "X9" in merged
    assert "Cw0 iin vss 1.5e-15" in text.splitlines()
    assert text.splitlines().index(pex_netlist.NOMINAL_FACTOR) < text.splitlines().index(".subckt cell vdd vss iin iout ra rb")


def test_series_strips_merge_into_bodies_of_at_most_the_limit():
    merged = elements(pex_netlist.convert(CASE.read_text()))
    # ra to rb is three 200 um strips: the first two make one 400 um body, the third stays
    assert merged["X6"][:2] == (["ra", "j2", "vss"], "sky130_fd_pr__res_xhigh_po_0p35")
    assert merged["X6"][2]["l"] == "{400*xhigh_tc}"
    assert merged["X10"][0] == ["j2", "rb", "vss"] and merged["X10"][2]["l"] == "{200*xhigh_tc}"
    assert "X7" not in merged
    # jt also reaches a MOSFET gate's drain, so the strips beside it stay apart
    assert merged["X11"][2]["l"] == "{50*xhigh_tc}" and merged["X12"][2]["l"] == "{50*xhigh_tc}"


def test_joint_capacitance_goes_half_to_each_end():
    lines = pex_netlist.convert(CASE.read_text()).splitlines()
    caps = {}
    for line in lines:
        if line.startswith("C"):
            name, a, b, value = line.split()
            caps[(a, b)] = caps.get((a, b), 0.0) + float(value)
    assert caps[("ra", "vss")] == pytest.approx(1e-15)
    assert caps[("j2", "vss")] == pytest.approx(1e-15)
    # Cw2 joins j1 to ra, one end of its own body: half falls on ra itself, half reaches j2
    assert caps[("j2", "ra")] == pytest.approx(0.5e-15)
    assert not any("j1" in key for key in caps)


def test_no_nominal_factor_without_a_resistor():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                      if "res_xhigh_po" not in line and not line.startswith("Cw1") and not line.startswith("Cw2"))
    assert pex_netlist.NOMINAL_FACTOR not in pex_netlist.convert(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X5 iout iin xa vss", "X5 iout iin xa"), "four nodes"),
    (lambda text: text.replace("w=2 l=20", "w=2 l=twenty"), "not a number"),
    (lambda text: text.replace("X14 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=108.625",
                               "X14 vss vss vss sky130_fd_pr__res_xhigh_po_0p35"), "no length"),
    (lambda text: text.replace("X14 vss vss vss sky130_fd_pr__res_xhigh_po_0p35", "X14 vss vss sky130_fd_pr__res_xhigh_po_0p35"),
     "three nodes"),
    (lambda text: text.replace("Cw0 iin vss 1.5e-15", "Cw0 iin 1.5e-15"), "two nodes and a value"),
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


def mosfets(text):
    """Every MOSFET with merged instances counted back to their units, junctions aside."""
    found = Counter()
    for line in text.splitlines():
        if not re.search(r"sky130_fd_pr__[np]fet", line):
            continue
        name, nodes, model, params = pex_netlist.parse_element(line, 0)
        count = int(params.pop("m", "1"))
        assert params.pop("mult", str(count)) == str(count), line
        for key in pex_netlist.JUNCTION_KEYS:
            params.pop(key, None)
        found[(model, tuple(sorted((nodes[0], nodes[2]))), nodes[1], nodes[3], tuple(sorted(params.items())))] += count
    return found


def resistors(text):
    found = []
    for line in text.splitlines():
        if "res_xhigh_po" in line and line.startswith("X"):
            name, nodes, model, params = pex_netlist.parse_element(line, 0)
            found.append((nodes, params["l"]))
    return found


def other_lines(text):
    return Counter(line for line in text.splitlines()
                   if not line.startswith(("*", "C")) and not re.search(r"sky130_fd_pr__([np]fet|res_xhigh_po)", line))


def capacitance(text):
    return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


@pytest.mark.parametrize("cell", ["foyertimer", "ft_iref", "ft_trim"])
def test_project_netlist_differs_from_magic_only_in_lengths_and_merged_units(cell):
    magic, project = built(cell)
    assert mosfets(project) == mosfets(magic)

    magic_strips, project_bodies = resistors(magic), resistors(project)
    assert all(length.endswith("*xhigh_tc}") for _, length in project_bodies)
    total = sum(float(length) for _, length in magic_strips)
    assert sum(float(length[1:].split("*")[0]) for _, length in project_bodies) == pytest.approx(total)
    magic_nodes = {node for nodes, _ in magic_strips for node in nodes}
    assert all(set(nodes) <= magic_nodes for nodes, _ in project_bodies)

    others = other_lines(project)
    if magic_strips:
        others[pex_netlist.NOMINAL_FACTOR] -= 1
        others += Counter()
    assert others == other_lines(magic)
    # Only a joint's capacitance to its own body's ends is dropped, a small part of the whole.
    assert 0.99 * capacitance(magic) <= capacitance(project) <= capacitance(magic) * (1 + 1e-9)


def test_reference_resistor_comes_back_as_its_ten_segments():
    _, project = built("ft_iref")
    lengths = Counter(length for _, length in resistors(project))
    assert lengths["{434.5*xhigh_tc}"] == 10 and lengths["{100*xhigh_tc}"] == 1


def test_macro_simulates_no_more_instances_than_its_schematic():
    _, project = built("foyertimer")
    mosfets = [line for line in project.splitlines() if re.search(r"sky130_fd_pr__[np]fet_01v8\b", line)]
    # The schematic writes 84 MOSFET instances in all, some with m; the extraction adds dummies and
    # splits fingers, which merging puts back. 472 unmerged units would run about five times slower.
    assert len(mosfets) <= 140, f"{len(mosfets)} MOSFET instances in the macro's netlist"


def test_each_subcircuit_keeps_its_own_capacitors():
    text = CASE.read_text() + ".subckt other a b\nCw9 a b 3e-15\n.ends other\n"
    lines = pex_netlist.convert(text).splitlines()
    first_end = lines.index(".ends cell")
    assert "Cw9 a b 3e-15" in lines[first_end:] and "Cw0 iin vss 1.5e-15" in lines[:first_end]
    assert sum(line.startswith("Cw0 ") for line in lines) == 1
