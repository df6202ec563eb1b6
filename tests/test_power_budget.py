import subprocess
import sys
from pathlib import Path

import pytest

import kit
import power_budget as budget
from signals import write_table
from spice_netlist import flatten, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "power_budget.py"
VDD = 1.8
VOLTS = [index * 0.05 for index in range(37)]
FEMTO = 1e-15


def schematic_terms():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in ("foyertimer", "ft_iref", "ft_trim", "ft_ring", "ft_schmitt"))
    devices = flatten(parse(text), "foyertimer")
    return budget.node_terms(devices, budget.switched_nodes(devices))


def flat_curves(terms):
    """1 fF per um2 of gate, or of the junction area on the node, at every voltage."""
    curves = {}
    for node in terms.values():
        for term in node:
            if term.key is None:
                continue
            model, terminal, width, length, drain_area, source_area, _, _, count = term.key
            area = {"g": width * length, "d": drain_area, "s": source_area}[terminal]
            curves[term.key] = [area * count * FEMTO] * len(VOLTS)
    return curves


# CHARGE ALONG A SWING
def test_charge_of_a_linear_curve_is_exact():
    farads = [(1 + 2 * volt) * FEMTO for volt in VOLTS]
    # integral of 1 + 2V from 0.33 to 1.21
    expected = (1.21 - 0.33 + 1.21 ** 2 - 0.33 ** 2) * FEMTO
    assert budget.charge(VOLTS, farads, 0.33, 1.21) == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.charge(VOLTS, farads, 0.0, 2.5)


def test_trip_voltage_of_a_constant_node():
    terms = [budget.Term("n", "MIM", 700 * FEMTO), budget.Term("n", "wire", 50 * FEMTO)]
    assert budget.trip_voltage(terms, VOLTS, {}, 375 * FEMTO, VDD) == pytest.approx(0.5, rel=1e-6, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.trip_voltage(terms, VOLTS, {}, 2000 * FEMTO, VDD)


# NODES OF THE SCHEMATIC
def test_q_node_terms_and_roles():
    terms = schematic_terms()
    roles = sorted(term.role for term in terms["xring_q1"])
    assert roles == ["MIM", "cut-off NMOS", "inverter", "inverter", "junction", "junction", "reset PMOS", "thyristor PMOS"]
    curves = flat_curves(terms)
    # MIM 16.15 um squared at 2 fF/um2; gates 2 x 0.5, 2 x 0.42 x 2, 0.42 x 1, 4 x 0.5; drains 2.9 and 0.1218
    expected = (2 * 16.15 ** 2 + 1.0 + 1.68 + 0.42 + 2.0 + 2.9 + 0.1218) * FEMTO
    assert budget.node_charge(terms["xring_q1"], VOLTS, curves, 0, VDD) == pytest.approx(expected * VDD, rel=1e-9, abs=0)
    schmitt = [term for term in terms["q0"] if term.role == "Schmitt input"]
    assert len(schmitt) == 4
    assert sorted(term.role for term in terms["xring_qb0"]) == ["cut-off PMOS", "junction", "junction", "reset NMOS"]
    assert [term.role for term in terms["xring_n1"] if term.key and term.key[1] == "g"] == ["trip NMOS"]


def test_budget_rows_of_the_schematic():
    terms = schematic_terms()
    curves = flat_curves(terms)
    frequency, quiet = 8e3, 30e-9
    rows, trips, leg = budget.budget(terms, VOLTS, curves, VDD, frequency, quiet, 0.1e-9)
    found = {row[1]: row for row in rows}
    assert leg == pytest.approx(10e-9, rel=1e-9, abs=0)
    assert found["legs and diode, static"][4] == pytest.approx(quiet * VDD, rel=1e-9, abs=0)
    q = (2 * 16.15 ** 2 + 1.0 + 1.68 + 0.42 + 2.0 + 2.9 + 0.1218) * FEMTO
    assert found["q, three nodes"][2] == pytest.approx(3 * q, rel=1e-9, abs=0)
    assert found["q, three nodes"][4] == pytest.approx(3 * q * VDD ** 2 * frequency, rel=1e-9, abs=0)
    assert found["Schmitt input on q0"][2] == pytest.approx(4 * 0.42 * 4 * FEMTO, rel=1e-9, abs=0)
    # n1: MIM 19.05 x 18.21 at 2 fF/um2, trip gate 40, thyristor source 0.58, reset drain 0.1218, leg drains 2 x 2.32
    n1 = (2 * 19.05 * 18.21 + 40 + 0.58 + 0.1218 + 4.64) * FEMTO
    ramp = leg / frequency / 3
    assert trips[1] == pytest.approx(ramp / n1, rel=1e-6, abs=0)
    n0 = n1 - 2 * 19.05 * (18.21 - 17.445) * FEMTO
    recharge = (n0 + 2 * n1) * VDD - 3 * ramp
    assert found["n above the trip, three nodes"][3] == pytest.approx(recharge, rel=1e-6, abs=0)
    assert found["clk and its load"][2] == pytest.approx((0.58 + 0.29 + budget.LOAD_FF) * FEMTO, rel=1e-6, abs=0)


def test_levers_match_the_schematic_sizes():
    terms = schematic_terms()
    curves = flat_curves(terms)
    lever_curves = {}
    for role, kind, present, proposed, _ in budget.LEVERS:
        for stage in range(budget.STAGES):
            for term in terms[budget.stage_nets(stage)[kind]]:
                if term.role == role:
                    # half the gate area at the proposed size halves its charge here
                    lever_curves[(term.key, proposed)] = [value / 2 for value in curves[term.key]]
    saved = {row[0]: row[6] for row in budget.lever_savings(terms, VOLTS, curves, VDD, 8e3, lever_curves)}
    assert saved["cut-off NMOS"] == pytest.approx(3 * 2.0 / 2 * FEMTO * VDD ** 2 * 8e3, rel=1e-9, abs=0)
    assert saved["inverter"] == pytest.approx(6 * 0.84 / 2 * FEMTO * VDD ** 2 * 8e3, rel=1e-9, abs=0)


# BENCH CURRENT
def pulse(time, centre, area, width=200e-9):
    """A triangle of the given area."""
    peak = 2 * area / width
    return max(0.0, peak * (1 - abs(time - centre) / (width / 2)))


def synthetic_waveform(rise_charge, fall_charge, period=125e-6):
    """Three periods of q0 (rising 10 us and falling 70 us into each), a ring that draws 3 pC at
    each of three flips a period over 30 nA, and a restorer that draws its charges at q0's edges."""
    times = set(index * 1e-6 for index in range(0, 561))
    edges = [k * period + offset for k in range(5) for offset in (10e-6, 50e-6, 70e-6)]
    # dense samples inside each pulse, as ngspice takes them at an edge, outnumber the quiet ones
    for edge in edges:
        times.update(edge + step * 2e-9 for step in range(-50, 51))
    time = sorted(moment for moment in times if moment <= 560e-6)
    columns = {"v(clkblocks)": [], "v(q0)": [], "i(vring)": [], "i(vschmitt)": []}
    for moment in time:
        phase = moment % period
        high = 10e-6 <= phase < 70e-6
        columns["v(q0)"].append(VDD if high else 0.0)
        columns["v(clkblocks)"].append(VDD if high else 0.0)
        ring = 30e-9 + sum(pulse(moment, edge, 3e-12) for edge in edges)
        rises = [k * period + 10e-6 for k in range(5)]
        falls = [k * period + 70e-6 for k in range(5)]
        schmitt = 0.05e-9 + sum(pulse(moment, edge, rise_charge) for edge in rises) + sum(
            pulse(moment, edge, fall_charge) for edge in falls)
        columns["i(vring)"].append(ring)
        columns["i(vschmitt)"].append(schmitt)
    return {"time": time, **columns}


def test_edge_charges_and_quiet_currents():
    period = 125e-6
    for rise, fall in ((200e-15, 100e-15), (100e-15, 200e-15)):
        table = synthetic_waveform(rise, fall)
        found = budget.edge_charges(table, period + 1e-6, 4 * period + 1e-6, VDD)
        assert found["ring"]["quiet"] == pytest.approx(30e-9, rel=1e-6, abs=0)
        assert found["ring"]["edges"] == pytest.approx(9 * 3e-12, rel=1e-3, abs=0)
        assert found["schmitt"]["quiet"] == pytest.approx(0.05e-9, rel=1e-6, abs=0)
        assert found["schmitt"]["rise"] == pytest.approx(rise, rel=1e-3, abs=0)
        assert found["schmitt"]["fall"] == pytest.approx(fall, rel=1e-3, abs=0)


def test_weighted_median_ignores_dense_samples():
    time = [0, 10, 20, 30] + [30 + index * 0.01 for index in range(1, 8)] + [40, 50]
    values = [1, 1, 1, 1] + [9] * 7 + [1, 1]
    assert budget.weighted_median(time, values) == 1
    assert sorted(values)[len(values) // 2] == 9


def test_waveform_without_q0_or_window_fails():
    table = synthetic_waveform(200e-15, 100e-15)
    with pytest.raises(budget.BudgetError):
        budget.edge_charges(table, 130e-6, 900e-6, VDD)
    del table["v(q0)"]
    with pytest.raises(budget.BudgetError):
        budget.edge_charges(table, 130e-6, 500e-6, VDD)


# SUPPLY SPLIT
def test_ring_ammeters_find_the_switching_pmos():
    text, ammeters = budget.ring_ammeters((CASES / "ft_ring_extracted.spice").read_text())
    assert len(ammeters) == 9
    stage_of = {net: stage for stage in range(3) for net in budget.stage_nets(stage).values()}
    roles = sorted(budget.gate_role(device, stage_of[device.nodes[1]]) for device in ammeters.values())
    assert roles == ["cut-off PMOS"] * 3 + ["inverter"] * 3 + ["reset PMOS"] * 3
    assert text.count("vdd_vam") == 18       # in each device and in each source
    assert "X20 vdd_vam" in text and "vam1 vdd vdd_vam1 0" in text
    with pytest.raises(budget.BudgetError):
        budget.ring_ammeters("* nothing\n")


def test_supply_roles_compare_with_the_switched_node():
    terms = schematic_terms()
    curves = flat_curves(terms)
    _, ammeters = budget.ring_ammeters((CASES / "ft_ring_extracted.spice").read_text())
    q = (2 * 16.15 ** 2 + 1.0 + 1.68 + 0.42 + 2.0 + 2.9 + 0.1218) * FEMTO * VDD
    charges = {}
    for meter, device in ammeters.items():
        # each reset PMOS draws 100 fC a period over q's charge, two periods in the window
        extra = 100 * FEMTO if device.nodes[1] in ("q0", "xring_q1", "xring_q2") and "vdd" in (
            device.nodes[0], device.nodes[2]) and "xring_qb" not in device.nodes[0] + device.nodes[2] else 0.0
        charges[meter] = (device, 2 * extra)
    roles = budget.supply_roles(charges, terms, VOLTS, curves, VDD, [0.5] * 3, 2)
    measured, expected = roles["reset PMOS"]
    assert measured == pytest.approx(300 * FEMTO, rel=1e-9, abs=0)
    q0_extra = 4 * 1.68 * FEMTO * VDD       # the Schmitt trigger's gates on q0
    assert expected == pytest.approx(3 * q + q0_extra, rel=1e-9, abs=0)


# DEVICE SWEEP IN NGSPICE
def test_device_sweep_reads_the_kit(tmp_path):
    gate = ("sky130_fd_pr__nfet_01v8", "g", 10.0, 4.0, 2.9, 2.9, 20.58, 20.58, 1.0)
    drain = ("sky130_fd_pr__nfet_01v8", "d", 10.0, 4.0, 4.5, 4.5, 20.9, 20.9, 2.0)
    header = kit.model_header() + [".temp 27"]
    volts, curves = budget.run_characterisation([gate, drain], header, VDD, str(tmp_path))
    oxide = 3.9 * 8.854e-12 / 4.148e-9 * 40e-12
    # a full swing of the gate takes 0.6 to 0.95 of Cox W L, from depletion to inversion
    assert 0.6 < budget.charge(volts, curves[gate], 0, VDD) / (oxide * VDD) < 0.95
    # two junctions of 4.5 um2 and 20.9 um, a little under their zero-bias 2 x 8.8 fF on average
    assert 10e-15 < budget.charge(volts, curves[drain], 0, VDD) / VDD < 17.7e-15


# THE SCRIPT ON MISSING OR GARBLED INPUT
def power_folder(folder, log=None):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("* run\n.param vdd=1.8\n.include cells.spice\n.control\ntran 20n 850u 0 0.1u\n.endc\n")
    (folder / "run.log").write_text(log if log is not None else
                                    "tblocks_start = 1.26e-4\ntblocks_stop = 5.01e-4\nring_nw = 188\n"
                                    "schmitt_nw = 5\niref_nw = 54\ntrim_nw = 0.003\n")
    table = synthetic_waveform(200e-15, 100e-15)
    names = ["time", "v(clkblocks)", "v(q0)", "i(vring)", "i(vschmitt)"]
    write_table(folder / "power_blocks.txt", names, [table[name] for name in names])


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=300)


def test_missing_or_garbled_input_fails(tmp_path):
    netlist = str(ROOT / "tests" / "cases" / "jitter_macro.spice")
    power = tmp_path / "power"
    power_folder(power)
    result = run_script("--netlist", netlist, "--power", str(power))
    assert result.returncode != 0 and "not in the netlist" in result.stderr
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                   for cell in ("foyertimer", "ft_iref", "ft_trim", "ft_ring", "ft_schmitt")))
    power_folder(power, log="tblocks_start = 1.26e-4\ntblocks_start = 1.3e-4\ntblocks_stop = 5.01e-4\n")
    result = run_script("--netlist", str(schematic), "--power", str(power))
    assert result.returncode != 0 and "tblocks_start: 2 values" in result.stderr
    power_folder(power)
    (power / "power_blocks.txt").unlink()
    assert run_script("--netlist", str(schematic), "--power", str(power)).returncode != 0
    power_folder(power)
    (power / "run.sp").write_text("* run\n.param vdd=1.8\n")
    result = run_script("--netlist", str(schematic), "--power", str(power))
    assert result.returncode != 0 and "no cells.spice" in result.stderr
