"""The project's extracted netlist, written from Magic's.

Two changes, and no others:
- every res_xhigh_po length is multiplied by the corner parameter xhigh_tc, which restores the
  temperature and sheet coefficient that ngspice drops from the kit's behavioural body;
- identical parallel MOSFETs (same model, W, L, gate, bulk and the same two channel nets in
  either order) become one instance with m=N mult=N, so that a unit array simulates as fast as
  its schematic while keeping the mismatch of N units.
"""

import argparse
import re
import sys
from collections import OrderedDict

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
# The sign-off's match of this netlist against the schematic reads no corner, so the netlist
# carries the nominal factor. Every simulation sets the corner's after it, and the later .param wins.
NOMINAL_FACTOR = ".param xhigh_tc=1"
JUNCTION_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_element(line, number):
    """Name, nodes, model and parameters of a subcircuit call such as a kit device."""
    words = line.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    head, tail = words[:split], words[split:]
    if len(head) < 3:
        raise NetlistError(f"line {number}: no nodes and model in '{line}'")
    params = OrderedDict()
    for word in tail:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"line {number}: parameter '{word}' is not key=value")
        params[key.lower()] = value
    return head[0], head[1:-1], head[-1], params


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


def number(value, line_number):
    """A SPICE number, with its scale suffix (Magic writes a perimeter of 1912 um as 1.912k)."""
    found = NUMBER.match(value)
    if not found:
        raise NetlistError(f"line {line_number}: '{value}' is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def format_number(value):
    return f"{value:.6g}"


def is_mosfet(model):
    return model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet")


def scale_resistor(name, nodes, model, params, line_number):
    if "l" not in params:
        raise NetlistError(f"line {line_number}: resistor {name} has no length")
    length = number(params["l"], line_number)
    params["l"] = "{" + format_number(length) + "*xhigh_tc}"
    return element_line(name, nodes, model, params)


def element_line(name, nodes, model, params):
    words = [name] + list(nodes) + [model] + [f"{key}={value}" for key, value in params.items()]
    return " ".join(words)


def merge_key(nodes, model, params, line_number):
    if len(nodes) != 4:
        raise NetlistError(f"line {line_number}: a MOSFET needs four nodes, found {len(nodes)}")
    if "m" in params or "mult" in params or "nf" in params:
        return None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {line_number}: MOSFET without {key}")
        number(params[key], line_number)
    drain, gate, source, bulk = nodes
    others = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION_KEYS))
    return (model, gate, bulk, tuple(sorted((drain, source))), others)


def merged_line(members):
    """One instance for N parallel units, in the first unit's orientation. Junction areas and
    perimeters are averaged, because m multiplies them back to the units' sum."""
    name, nodes, model, params, _ = members[0]
    drain = nodes[0]
    sums = dict.fromkeys(JUNCTION_KEYS, 0.0)
    for _, unit_nodes, _, unit_params, line_number in members:
        swapped = unit_nodes[0] != drain
        for key in JUNCTION_KEYS:
            source_key = JUNCTION_SWAP[key] if swapped else key
            sums[key] += number(unit_params.get(source_key, "0"), line_number)
    count = len(members)
    merged = OrderedDict()
    for key, value in params.items():
        merged[key] = format_number(sums[key] / count) if key in JUNCTION_KEYS else value
    merged["m"] = str(count)
    merged["mult"] = str(count)
    return element_line(name, nodes, model, merged)


def convert(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    out, groups, order = [], OrderedDict(), []
    scaled = False
    for line_number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped.lower().startswith("x"):
            order.append(("line", line))
            continue
        name, nodes, model, params = parse_element(stripped, line_number)
        if model.startswith(RESISTOR_MODEL):
            order.append(("line", scale_resistor(name, nodes, model, params, line_number)))
            scaled = True
            continue
        key = merge_key(nodes, model, params, line_number) if is_mosfet(model) else None
        if key is None:
            order.append(("line", stripped))
            continue
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((name, nodes, model, params, line_number))

    for kind, item in order:
        if kind == "line":
            out.append(item)
        elif len(groups[item]) == 1:
            name, nodes, model, params, _ = groups[item][0]
            out.append(element_line(name, nodes, model, params))
        else:
            out.append(merged_line(groups[item]))
    if scaled:
        first = next(i for i, line in enumerate(out) if line.lower().startswith(".subckt"))
        out.insert(first, NOMINAL_FACTOR)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's netlist from signoff extract")
    parser.add_argument("target", help="the project's netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        result = convert(text)
    except (OSError, NetlistError) as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by scripts/pex_netlist.py from {args.source}: res_xhigh_po lengths times "
              "xhigh_tc, identical parallel MOSFETs merged as m=N mult=N\n")
    with open(args.target, "w") as handle:
        handle.write(header + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
