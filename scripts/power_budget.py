"""Supply power of the ring and the restorer from the loads of the macro's flat netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_netlist import Device, NetlistError, flatten, is_mim, is_mosfet, parse  # noqa: E402
from waveform import WaveformError, crossings, read_table  # noqa: E402

MACRO = "foyertimer"
STAGES = 3
SCHMITT_PREFIX = "xschmitt_"
SCHMITT_INNER = ("xschmitt_pm", "xschmitt_nm", "xschmitt_x", "xschmitt_xb1", "xschmitt_xb2")
OUTPUT = "clk"
LOAD_FF = 2.302                 # sky130_fd_sc_hd__inv_1 pin A in the tt Liberty, the benches' load
VARIANT_KHZ = 32.768
VARIANT_SCALE = 4.096           # flips a second, and the factor on C_N and C_Q
STEP = 0.05                     # V, device characterisation sweep
MIM_FF_PER_UM2 = 2.0            # cap_mim_m3_1 at the nominal card, each side grown by MIM_GROW_UM
MIM_GROW_UM = 0.15
MARGIN_PCT = 2                  # of a block's figure, left after its loads, static current and flip excess

# LEVERS
# Present and proposed geometry of the gates on q and qb that the stages could shrink. Each must
# still be checked against its own constraint, given here, before the circuit takes it.
LEVERS = (
    ("reset PMOS", "q", (0.42, 1.0), (0.42, 0.5), "a stronger reset PMOS also draws more in its race at each flip"),
    ("cut-off NMOS", "q", (4.0, 0.5), (2.0, 0.5), "W/L stays above the trip device's 2.5, so the trip sees little degeneration"),
    ("inverter", "q", (0.42, 2.0), (0.42, 1.0), "the shorter pair draws more crowbar while q droops before the trip"),
    ("cut-off PMOS", "qb", (2.0, 0.5), (1.0, 0.5), "tflip must stay within its 1 % budget at ss_cold"),
    ("reset NMOS", "qb", (0.42, 4.0), (0.42, 2.0), "its leakage from n at ff_hot must stay inside the leak row"),
)

# What each excess at the flips follows in the variant: the edge of q, whose capacitance shrinks
# with C_Q, or the trip device, whose gate shrinks by VARIANT_SCALE.
EXCESS = (
    ("reset PMOS", "reset PMOS, against the trip path of the stage it resets", "q"),
    ("cut-off PMOS", "cut-off PMOS, n's charge at the flip beyond its own swing", "the trip device"),
    ("inverter", "inverter, crowbar", "q"),
    ("restorer", "restorer, crowbar", "q"),
)
SCALED_ROLES = ("MIM", "trip NMOS")   # scaled by 1 / VARIANT_SCALE in the variant


class BudgetError(Exception):
    pass


# NETLIST TERMS
def stage_nets(stage):
    return {"q": "q0" if stage == 0 else f"xring_q{stage}", "qb": f"xring_qb{stage}",
            "n": f"xring_n{stage}", "sp": f"xring_sp{stage}"}


def gate_role(device, stage):
    """What a MOSFET gated by the q or qb of a stage is in the ring."""
    nets = stage_nets(stage)
    after = stage_nets((stage + 1) % STAGES)
    channel = {device.nodes[0], device.nodes[2]}
    pmos = "pfet" in device.model
    if any(net.startswith(SCHMITT_PREFIX) for net in device.nodes):
        return "Schmitt input"
    if device.nodes[1] == nets["q"]:
        if nets["qb"] in channel:
            return "inverter"
        if pmos and after["q"] in channel:
            return "reset PMOS"
        if pmos and (nets["n"] in channel or nets["sp"] in channel):
            return "thyristor PMOS"
        if not pmos and "vss" in channel:
            return "cut-off NMOS"
    if device.nodes[1] == nets["qb"]:
        if pmos and "vdd" in channel:
            return "cut-off PMOS"
        if not pmos and after["n"] in channel:
            return "reset NMOS"
    if device.nodes[1] == nets["n"] and not pmos and nets["q"] in channel:
        return "trip NMOS"
    return "other gate"


class Term:
    """One capacitance on a switched node: a linear one in farads, or a MOSFET terminal whose
    charge comes from the kit's model."""

    def __init__(self, node, role, farads=0.0, key=None):
        self.node, self.role, self.farads, self.key = node, role, farads, key


def device_key(device, terminal):
    element = device.element
    values = [element.value(name) for name in ("w", "l")]
    values += [element.value(name, 0.0) for name in ("ad", "as", "pd", "ps")]
    count = element.value("m", 1.0)
    return (device.model, terminal) + tuple(round(value, 6) for value in values) + (count,)


def node_terms(devices, nodes):
    """Capacitance terms of each switched node: wiring, MIM, and the gate or junction of every
    MOSFET terminal on it. A coupling capacitor between two switched nodes counts on both."""
    stage_of = {}
    for stage in range(STAGES):
        for kind, net in stage_nets(stage).items():
            stage_of[net] = (stage, kind)
    terms = {node: [] for node in nodes}
    for device in devices:
        touched = [node for node in device.nodes if node in terms]
        if not touched:
            continue
        if device.model == "c":
            farads = device.element.value("value")
            for node in set(device.nodes[:2]) & set(terms):
                terms[node].append(Term(node, "wire", farads))
        elif is_mim(device.model):
            width, length = device.element.value("w"), device.element.value("l")
            farads = MIM_FF_PER_UM2 * (width + MIM_GROW_UM) * (length + MIM_GROW_UM) * 1e-15
            farads *= device.element.value("m", 1.0)
            for node in set(device.nodes[:2]) & set(terms):
                terms[node].append(Term(node, "MIM", farads))
        elif is_mosfet(device.model):
            if device.nodes[3] in terms:
                raise BudgetError(f"{device.path}: its bulk is on the switched node {device.nodes[3]}")
            for index, terminal in ((0, "d"), (1, "g"), (2, "s")):
                node = device.nodes[index]
                if node not in terms:
                    continue
                if terminal == "g":
                    role = gate_role(device, stage_of[node][0]) if node in stage_of else "gate"
                else:
                    role = "junction"
                terms[node].append(Term(node, role, key=device_key(device, terminal)))
        else:
            raise BudgetError(f"{device.path}: a {device.model} on switched node {touched[0]}")
    if OUTPUT in terms:
        terms[OUTPUT].append(Term(OUTPUT, "standard-cell load", LOAD_FF * 1e-15))
    return terms


# DEVICE CHARGE
def characterisation_deck(keys, header, vdd):
    """A DC sweep of one terminal of each distinct device from 0 to vdd, its other terminals at
    the rail its channel returns to and its gate off, reading the kit's own capacitances."""
    lines = ["device charge along a node's swing", *header, f"vsweep sweep 0 0", f"vrail rail 0 {vdd}"]
    saves = []
    for index, key in enumerate(keys):
        model, terminal, width, length, drain_area, source_area, drain_perimeter, source_perimeter, count = key
        rail = "rail" if "pfet" in model else "0"
        nodes = {"d": rail, "g": rail, "s": rail}
        nodes[terminal] = "sweep"
        name = f"xc{index}"
        lines.append(f"{name} {nodes['d']} {nodes['g']} {nodes['s']} {rail} {model} w={width:g} l={length:g} "
                     f"ad={drain_area:g} as={source_area:g} pd={drain_perimeter:g} ps={source_perimeter:g} "
                     f"m={count:g} mult={count:g}")
        inner = f"@m.{name}.m{model}"
        saves += {"g": [f"{inner}[cgg]"], "d": [f"{inner}[cdd]", f"{inner}[capbd]"],
                  "s": [f"{inner}[css]", f"{inner}[capbs]"]}[terminal]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vsweep 0 {vdd} {STEP}", "set wr_singlescale", "set wr_vecnames",
              "wrdata charge.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def run_characterisation(keys, header, vdd, folder):
    deck, saves = characterisation_deck(keys, header, vdd)
    with open(os.path.join(folder, "charge.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "charge.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"ngspice failed on the device sweep, see {folder}/charge.log")
    table = read_table(os.path.join(folder, "charge.txt"))
    names = list(table)
    volts = table[names[0]]
    curves = {}
    for index, key in enumerate(keys):
        inner = f"@m.xc{index}.m{key[0]}"
        parts = [name for name in saves if name.startswith(inner + "[")]
        missing = [name for name in parts if name not in table]
        if missing:
            raise BudgetError(f"device sweep gave no {missing[0]}")
        curves[key] = [sum(table[name][point] for name in parts) for point in range(len(volts))]
    return volts, curves


def charge(volts, farads, low, high):
    """Integral of a capacitance curve from low to high volts, trapezoidal with linear ends."""
    def at(voltage):
        for index in range(1, len(volts)):
            if volts[index] >= voltage - 1e-12:
                share = (voltage - volts[index - 1]) / (volts[index] - volts[index - 1])
                return farads[index - 1] + share * (farads[index] - farads[index - 1])
        raise BudgetError(f"{voltage} V lies past the device sweep")

    if not volts[0] <= low <= high:
        raise BudgetError(f"swing {low} to {high} V lies outside the device sweep")
    points = [low] + [volt for volt in volts if low < volt < high] + [high]
    return sum(0.5 * (at(a) + at(b)) * (b - a) for a, b in zip(points, points[1:]))


def node_charge(terms, volts, curves, low, high, roles=None):
    """Charge that takes a node from low to high, from every term or from the given roles only."""
    total = 0.0
    for term in terms:
        if roles is not None and term.role not in roles:
            continue
        if term.key is None:
            total += term.farads * (high - low)
        else:
            total += charge(volts, curves[term.key], low, high)
    return total


def trip_voltage(terms, volts, curves, ramp_charge, vdd):
    """The level at which a trigger node has taken the leg's charge over one third of a period."""
    low, high = 0.0, vdd
    if node_charge(terms, volts, curves, 0.0, vdd) < ramp_charge:
        raise BudgetError("the leg's charge over a third of a period exceeds a full swing of n")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if node_charge(terms, volts, curves, 0.0, middle) < ramp_charge:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# BENCH RUN
def figure(text, name):
    """A figure echoed as name = value, or a measure that ngspice prints with padding."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BudgetError(f"{name}: {len(found)} values in the power run's log")
    return float(found[0])


def bench_header(run_deck):
    """Model, corner and option lines of a signoff run's deck, up to its cells."""
    lines = run_deck.splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise BudgetError("the power run's deck includes no cells.spice") from None
    header = lines[1:end]
    vdd = [re.match(r"\.param\s+vdd\s*=\s*(\S+)$", line.strip(), re.I) for line in header]
    vdd = [float(found[1]) for found in vdd if found]
    if len(vdd) != 1:
        raise BudgetError(f"{len(vdd)} supply parameters in the power run's deck")
    return header, vdd[0]


def weighted_median(time, values):
    """Median of a sampled current over time, so that dense samples at the edges do not pull it."""
    weights = [0.5 * (time[min(index + 1, len(time) - 1)] - time[max(index - 1, 0)]) for index in range(len(time))]
    order = sorted(range(len(values)), key=values.__getitem__)
    half, running = 0.5 * sum(weights), 0.0
    for index in order:
        running += weights[index]
        if running >= half:
            return values[index]
    raise BudgetError("no samples")


def integral(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        a, b = max(time[index - 1], start), min(time[index], stop)
        if b <= a:
            continue
        span = time[index] - time[index - 1]
        va = values[index - 1] + (values[index] - values[index - 1]) * (a - time[index - 1]) / span
        vb = values[index - 1] + (values[index] - values[index - 1]) * (b - time[index - 1]) / span
        total += 0.5 * (va + vb) * (b - a)
    return total


def edge_charges(table, start, stop, vdd):
    """Each block's quiet current, and the charge above it drawn at the flips over the window:
    the ring's over all its flips, the restorer's split between q0's rising and falling edges."""
    names = list(table)
    time = table[names[0]]
    for name in ("v(q0)", "i(vring)", "i(vschmitt)"):
        if name not in table:
            raise BudgetError(f"the power run's waveform has no {name}")
    if not time[0] <= start < stop <= time[-1]:
        raise BudgetError("the measured window lies outside the power run's waveform")
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    result = {}
    for block, name in (("ring", "i(vring)"), ("schmitt", "i(vschmitt)")):
        quiet = weighted_median([time[i] for i in inside], [table[name][i] for i in inside])
        excess = [value - quiet for value in table[name]]
        result[block] = {"quiet": quiet, "edges": integral(time, excess, start, stop)}

    rises = [moment for moment in crossings(time, table["v(q0)"], vdd / 2, True) if start < moment < stop]
    falls = [moment for moment in crossings(time, table["v(q0)"], vdd / 2, False) if start < moment < stop]
    edges = sorted([(moment, "rise") for moment in rises] + [(moment, "fall") for moment in falls])
    if len(rises) < 2 or len(falls) < 2:
        raise BudgetError("fewer than two edges of q0 each way in the measured window")
    bounds = [start] + [0.5 * (a[0] + b[0]) for a, b in zip(edges, edges[1:])] + [stop]
    excess = [value - result["schmitt"]["quiet"] for value in table["i(vschmitt)"]]
    split = {"rise": 0.0, "fall": 0.0}
    for (moment, kind), low, high in zip(edges, bounds, bounds[1:]):
        split[kind] += integral(time, excess, low, high)
    result["schmitt"]["rise"] = split["rise"] / len(rises)
    result["schmitt"]["fall"] = split["fall"] / len(falls)
    return result


# SUPPLY SPLIT
def ring_ammeters(cells_text, ring="ft_ring"):
    """The block copy's ring with a 0 V source in the supply side of each PMOS that switches a
    node (reset, cut-off and inverter), and those devices as Device records named as in the macro."""
    lines = cells_text.splitlines()
    try:
        first = next(i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", ring])
        last = next(i for i in range(first, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise BudgetError(f"no .subckt {ring} in the power run's cells") from None
    ports = lines[first].lower().split()[2:]
    if ports[:1] != ["vdd"] or "q0" not in ports:
        raise BudgetError(f"{ring}'s ports {ports} are not vdd first and q0")
    ammeters, added = {}, []
    for index in range(first + 1, last):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x" or "pfet" not in lines[index].lower():
            continue
        nodes = [word.lower() for word in words[1:5]]
        if nodes[1] in ("iin", "vdd") or "vdd" not in (nodes[0], nodes[2]):
            continue
        meter = f"vam{len(ammeters)}"
        side = 0 if nodes[0] == "vdd" else 2
        words[1 + side] = f"vdd_{meter}"
        lines[index] = " ".join(words)
        added.append(f"{meter} vdd vdd_{meter} 0")
        named = ["q0" if node == "q0" else node if node in ("vdd", "vss") else f"xring_{node}" for node in nodes]
        ammeters[meter] = Device(words[0].lower(), named, words[5].lower(), None)
    if not ammeters:
        raise BudgetError(f"no switching PMOS on the supply in {ring}")
    lines[last:last] = added
    return "\n".join(lines) + "\n", ammeters


def supply_split(power, work, start, stop):
    """Charge each switching PMOS of the block copy's ring draws from the supply over the
    window, from a rerun of the power deck with an ammeter in each."""
    with open(os.path.join(power, "cells.spice")) as handle:
        cells, ammeters = ring_ammeters(handle.read())
    with open(os.path.join(power, "run.sp")) as handle:
        deck = handle.read()
    tran = re.findall(r"^tran .*$", deck, re.MULTILINE)
    if len(tran) != 1 or ".control" not in deck:
        raise BudgetError("the power run's deck has no single tran in its control block")
    body = deck.split(".control", 1)[0]
    currents = " ".join(f"i(v.xring.{meter})" for meter in ammeters)
    control = [".control", "set num_threads=1", f"save v(q0) {currents}", tran[0],
               "set wr_singlescale", "set wr_vecnames", f"wrdata supply.txt {currents}", ".endc", ".end"]
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(work, "supply.sp"), "w") as handle:
        handle.write(body + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=work, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(work, "supply.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"ngspice failed on the supply split, see {work}/supply.log")
    table = read_table(os.path.join(work, "supply.txt"))
    time = table[list(table)[0]]
    charges = {}
    for meter, device in ammeters.items():
        name = f"i(v.xring.{meter})"
        if name not in table:
            raise BudgetError(f"the supply split gave no {name}")
        charges[meter] = (device, integral(time, table[name], start, stop))
    return charges


def supply_roles(charges, terms, volts, curves, vdd, trips, periods):
    """Supply charge a period by role of the switching PMOS, against the switched charge of the
    node each one pulls up: q for a reset PMOS, qb for an inverter, n and the thyristor source
    above the trip for a cut-off PMOS."""
    stage_of = {net: stage for stage in range(STAGES) for net in stage_nets(stage).values()}
    found = {}
    for device, charge_ in charges.values():
        stage = stage_of.get(device.nodes[1])
        if stage is None:
            raise BudgetError(f"{device.path}: gate {device.nodes[1]} is no q or qb of the ring")
        role = gate_role(device, stage)
        nets = stage_nets(stage)
        after = stage_nets((stage + 1) % STAGES)
        if role == "reset PMOS":
            switched = node_charge(terms[after["q"]], volts, curves, 0.0, vdd)
        elif role == "inverter":
            switched = node_charge(terms[nets["qb"]], volts, curves, 0.0, vdd)
        elif role == "cut-off PMOS":
            trip = trips[(stage + 1) % STAGES]
            switched = node_charge(terms[after["n"]], volts, curves, trip, vdd)
            if after["sp"] in terms:
                switched += node_charge(terms[after["sp"]], volts, curves, trip, vdd)
        else:
            raise BudgetError(f"{device.path} is a {role}, which pulls up no switched node")
        measured, expected = found.get(role, (0.0, 0.0))
        found[role] = (measured + charge_ / periods, expected + switched)
    return found


# BUDGET
def budget(terms, volts, curves, vdd, frequency, quiet_ring, quiet_schmitt):
    """Rows of (block, group, capacitance in F over a full swing, charge per period in C, power in W)."""
    period = 1 / frequency
    leg = quiet_ring / 3            # the diode, the charging leg and the leg sunk by its reset
    rows = []

    def add(block, group, nodes, low=0.0, roles=None, exclude=None):
        total = swing = 0.0
        for node in nodes:
            chosen = [term for term in terms[node] if (roles is None or term.role in roles)
                      and (exclude is None or term.role not in exclude)]
            total += node_charge(chosen, volts, curves, low, vdd)
            swing += node_charge(chosen, volts, curves, 0.0, vdd)
        rows.append((block, group, swing / vdd, total, total * vdd * frequency))

    rows.append(("ring", "legs and diode, static", 0.0, quiet_ring * period, quiet_ring * vdd))
    q_nodes = [stage_nets(stage)["q"] for stage in range(STAGES)]
    add("ring", "q, three nodes", q_nodes, exclude=("Schmitt input",))
    add("ring", "Schmitt input on q0", ["q0"], roles=("Schmitt input",))
    add("ring", "qb, three nodes", [stage_nets(stage)["qb"] for stage in range(STAGES)])
    trips, recharge, full = [], 0.0, 0.0
    for stage in range(STAGES):
        node = stage_nets(stage)["n"]
        ramp = leg * period / STAGES
        trips.append(trip_voltage(terms[node], volts, curves, ramp, vdd))
        whole = node_charge(terms[node], volts, curves, 0.0, vdd)
        recharge += whole - ramp
        full += whole
    rows.append(("ring", "n above the trip, three nodes", full / vdd, recharge, recharge * vdd * frequency))
    sp_nodes = [stage_nets(stage)["sp"] for stage in range(STAGES) if stage_nets(stage)["sp"] in terms]
    if sp_nodes:
        add("ring", "thyristor sources above the trip", sp_nodes, low=min(trips))
    rows.append(("schmitt", "restorer, static", 0.0, quiet_schmitt * period, quiet_schmitt * vdd))
    add("schmitt", "restorer inner nodes", list(SCHMITT_INNER))
    add("schmitt", "clk and its load", [OUTPUT])
    return rows, trips, leg


def lever_savings(terms, volts, curves, vdd, frequency, lever_curves):
    """Power each lever saves at the given frequency: the change of its gates' charge over a
    full swing on every stage."""
    found = []
    for role, node_kind, present, proposed, constraint in LEVERS:
        gates = [term for stage in range(STAGES) for term in terms[stage_nets(stage)[node_kind]] if term.role == role]
        if not gates:
            raise BudgetError(f"no {role} gate on any {node_kind}")
        sizes = {(term.key[2], term.key[3]) for term in gates}
        if sizes != {present}:
            raise BudgetError(f"{role}: gates of W, L {sorted(sizes)} in the netlist, {present} expected")
        now = sum(charge(volts, curves[term.key], 0.0, vdd) for term in gates)
        new = sum(charge(volts, lever_curves[(term.key, proposed)], 0.0, vdd) for term in gates)
        found.append((role, node_kind, present, proposed, constraint, len(gates), (now - new) * vdd * frequency))
    return found


def proposed_key(key, proposed):
    """The device of key at a proposed W and L, its junctions scaled with W."""
    model, terminal, width, length, drain_area, source_area, drain_perimeter, source_perimeter, count = key
    new_width, new_length = proposed
    scale = new_width / width
    return (model, terminal, new_width, new_length, drain_area * scale, source_area * scale,
            drain_perimeter - 2 * (width - new_width), source_perimeter - 2 * (width - new_width), count)


def switched_nodes(devices):
    nodes = []
    for stage in range(STAGES):
        nodes += list(stage_nets(stage).values())
    nodes += list(SCHMITT_INNER) + [OUTPUT]
    present = {net for device in devices for net in device.nodes}
    missing = [node for node in nodes if node not in present and not node.startswith("xring_sp")]
    if missing:
        raise BudgetError(f"nets {missing} are not in the netlist")
    return [node for node in nodes if node in present]


def breakdown(terms, volts, curves, vdd):
    """Mean capacitance over a full swing of one q, qb and n node, by role."""
    table = {}
    for kind in ("q", "qb", "n"):
        roles = {}
        for stage in range(STAGES):
            for term in terms[stage_nets(stage)[kind]]:
                farads = node_charge([term], volts, curves, 0.0, vdd) / vdd
                roles[term.role] = roles.get(term.role, 0.0) + farads / STAGES
        table[kind] = roles
    return table


def closure(rows, waveform, bench, vdd, window):
    """For each block: its loads with static current, the excess it draws at the flips beyond
    its switched charge, and what the two leave of the bench's figure."""
    found = {}
    for block in ("ring", "schmitt"):
        loads = sum(row[4] for row in rows if row[0] == block)
        switched = sum(row[4] for row in rows if row[0] == block and "static" not in row[1])
        excess = waveform[block]["edges"] / window * vdd - switched
        left = bench[block] - loads - excess
        found[block] = {"loads": loads, "excess": excess, "left_pct": 100 * left / bench[block],
                        "loads_pct": 100 * loads / bench[block]}
    return found


def name(role):
    return re.sub(r"[^a-z]+", "_", role.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="the macro's flat extracted netlist")
    parser.add_argument("--power", required=True, help="folder of a power bench run: run.log, run.sp, power_blocks.txt")
    parser.add_argument("--macro", default=MACRO)
    parser.add_argument("--work", help="folder for the two ngspice runs; default a temporary one")
    args = parser.parse_args(argv)
    if args.work:
        os.makedirs(args.work, exist_ok=True)
        return run(args, args.work)
    with tempfile.TemporaryDirectory() as folder:
        return run(args, folder)


def run(args, work):
    with open(args.netlist) as handle:
        devices = flatten(parse(handle.read()), args.macro)
    with open(os.path.join(args.power, "run.log")) as handle:
        log = handle.read()
    with open(os.path.join(args.power, "run.sp")) as handle:
        header, vdd = bench_header(handle.read())
    start, stop = figure(log, "tblocks_start"), figure(log, "tblocks_stop")
    if stop <= start:
        raise BudgetError("the block copy's window is empty")
    window = stop - start
    frequency = 3 / window          # the block copy's three whole periods
    bench = {block: figure(log, f"{block}_nw") * 1e-9 for block in ("ring", "schmitt", "iref", "trim")}
    waveform = edge_charges(read_table(os.path.join(args.power, "power_blocks.txt")), start, stop, vdd)

    # DEVICE CHARGE, PRESENT AND PROPOSED
    terms = node_terms(devices, switched_nodes(devices))
    lever_keys = {}
    for role, node_kind, present, proposed, _ in LEVERS:
        for stage in range(STAGES):
            for term in terms[stage_nets(stage)[node_kind]]:
                if term.role == role:
                    lever_keys[(term.key, proposed)] = proposed_key(term.key, proposed)
    keys = {term.key for node in terms.values() for term in node if term.key}
    volts, curves = run_characterisation(sorted(keys | set(lever_keys.values())), header, vdd, work)
    lever_curves = {pair: curves[key] for pair, key in lever_keys.items()}

    # BUDGET
    rows, trips, leg = budget(terms, volts, curves, vdd, frequency, waveform["ring"]["quiet"], waveform["schmitt"]["quiet"])
    print(f"power_budget: loads of {args.netlist}, bench figures and current of {args.power}")
    print(f"power_budget: {frequency / 1e3:.4f} kHz, {vdd:g} V, Ileg {leg * 1e9:.3f} nA from the ring's quiet current")
    print(f"{'block':8} {'group':34} {'C fF':>9} {'fC/period':>10} {'nW':>8}")
    for block, group, farads, coulombs, watts in rows:
        print(f"{block:8} {group:34} {farads * 1e15:9.1f} {coulombs * 1e15:10.1f} {watts * 1e9:8.2f}")
    shares = breakdown(terms, volts, curves, vdd)
    print("mean capacitance of one node over a full swing, fF:")
    for kind, roles in shares.items():
        print(f"  {kind}: " + ", ".join(f"{role} {farads * 1e15:.1f}" for role, farads in sorted(roles.items())))
    print(f"trip_voltage_v = {sum(trips) / len(trips):.3f}")

    checks = closure(rows, waveform, bench, vdd, window)
    for block, found in checks.items():
        print(f"{block}_bench_nw = {bench[block] * 1e9:.3f}")
        print(f"{block}_loads_nw = {found['loads'] * 1e9:.3f}")
        print(f"{block}_loads_pct = {found['loads_pct']:.1f}")
        print(f"{block}_flip_excess_nw = {found['excess'] * 1e9:.3f}")
        print(f"{block}_left_pct = {found['left_pct']:.2f}")
    flips = frequency * window * STAGES
    switched = sum(row[3] for row in rows if row[0] == "ring" and "static" not in row[1]) / STAGES
    print(f"ring_flip_charge_fc = {waveform['ring']['edges'] / flips * 1e15:.1f}")
    print(f"ring_flip_switched_fc = {switched * 1e15:.1f}")
    print(f"schmitt_rise_charge_fc = {waveform['schmitt']['rise'] * 1e15:.1f}")
    print(f"schmitt_fall_charge_fc = {waveform['schmitt']['fall'] * 1e15:.1f}")

    # SUPPLY SPLIT
    roles = supply_roles(supply_split(args.power, work, start, stop), terms, volts, curves, vdd, trips,
                         window * frequency)
    print("supply charge of the ring's switching PMOS, fC a period: drawn, switched charge it carries, excess")
    excess = {}
    for role, (measured, expected) in sorted(roles.items()):
        excess[role] = (measured - expected) * vdd * frequency
        print(f"  {role:14} {measured * 1e15:9.1f} {expected * 1e15:9.1f} {(measured - expected) * 1e15:8.1f}"
              f"  {excess[role] * 1e9:6.2f} nW")
        print(f"excess_{name(role)}_nw = {excess[role] * 1e9:.3f}")
    split_left = 100 * (checks["ring"]["excess"] - sum(excess.values())) / bench["ring"]
    print(f"ring_split_left_pct = {split_left:.2f}")
    excess["restorer"] = checks["schmitt"]["excess"]

    # LEVERS
    q_ratio = sum(farads / (VARIANT_SCALE if role == "MIM" else 1) for role, farads in shares["q"].items()) / sum(
        shares["q"].values())
    variant = VARIANT_KHZ * 1e3 / frequency
    print(f"variant_q_ratio = {q_ratio:.3f}")
    print(f"levers, nW saved at {frequency / 1e3:.3f} kHz and at {VARIANT_KHZ} kHz ({variant:.3f} times the flips):")
    for role, node_kind, present, proposed, constraint, count, saved in lever_savings(
            terms, volts, curves, vdd, frequency, lever_curves):
        print(f"  {role} gates on {node_kind} ({count}), W {present[0]:g} L {present[1]:g} to W {proposed[0]:g} "
              f"L {proposed[1]:g}: {saved * 1e9:.2f} and {saved * 1e9 * variant:.2f}; {constraint}")
        print(f"lever_{name(role)}_nw = {saved * 1e9:.3f}")
    low = high = 0.0
    for role, label, follows in EXCESS:
        ratio = q_ratio if follows == "q" else 1 / VARIANT_SCALE
        watts = excess[role]
        low, high = low + watts * variant * ratio, high + watts * variant
        print(f"  {label}: up to {watts * 1e9:.2f}, and {watts * 1e9 * variant * ratio:.2f} to "
              f"{watts * 1e9 * variant:.2f} as its charge a flip follows {follows} or stays the same")

    # VARIANT, FIRST ORDER
    # C_N, C_Q and the trip gate scale by 1 / VARIANT_SCALE; the trip voltage and every current stay.
    fixed = bench["iref"] + bench["trim"] + (waveform["ring"]["quiet"] + waveform["schmitt"]["quiet"]) * vdd
    flip_charge = 0.0
    for stage in range(STAGES):
        nets = stage_nets(stage)
        for kind, low_volts in (("q", 0.0), ("qb", 0.0), ("n", trips[stage]), ("sp", trips[stage])):
            for term in terms.get(nets[kind], []):
                scale = 1 / VARIANT_SCALE if term.role in SCALED_ROLES else 1.0
                flip_charge += scale * node_charge([term], volts, curves, low_volts, vdd)
    for node in list(SCHMITT_INNER) + [OUTPUT]:
        flip_charge += node_charge(terms[node], volts, curves, 0.0, vdd)
    loads = fixed + flip_charge * vdd * VARIANT_KHZ * 1e3
    print(f"variant_loads_nw = {loads * 1e9:.1f}")
    print(f"variant_low_nw = {(loads + low) * 1e9:.1f}")
    print(f"variant_high_nw = {(loads + high) * 1e9:.1f}")

    bad = [block for block, found in checks.items() if abs(found["left_pct"]) > MARGIN_PCT or found["excess"] < 0]
    if abs(split_left) > MARGIN_PCT:
        bad.append("ring's supply split")
    if bad:
        print(f"power_budget: {', '.join(bad)} not accounted for within {MARGIN_PCT} %, or a netlist's switched "
              "charge exceeds what the bench draws", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, NetlistError, WaveformError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"power_budget: {error}", file=sys.stderr)
        sys.exit(1)
