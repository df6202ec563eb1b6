"""The project's extracted netlist, written from Magic's.

Three changes, and no others:
- every res_xhigh_po length is multiplied by the corner parameter xhigh_tc, which restores the
  temperature and sheet coefficient that ngspice drops from the kit's behavioural body;
- strips of one resistor joined in series by a metal jumper and nothing else become one body of
  their summed length, up to MAX_BODY_UM, and the jumper's wiring capacitance is split between
  the body's two ends;
- identical parallel MOSFETs (same model, W, L, gate, bulk and the same two channel nets in
  either order) become one instance with m=N mult=N, so that a unit array simulates as fast as
  its schematic while keeping the mismatch of N units.
"""

import argparse
import re
import sys
from collections import Counter, OrderedDict, defaultdict

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
# The sign-off's match of this netlist against the schematic reads no corner, so the netlist
# carries the nominal factor. Every simulation sets the corner's after it, and the later .param wins.
NOMINAL_FACTOR = ".param xhigh_tc=1"
JUNCTION_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")

# A single 4 mm res_xhigh_po body can converge to a false operating point, so a chain of strips
# merges into bodies of at most this length. ft_iref's 108.625 um strips then come back as its
# ten 434.5 um segments, and the gate resistor's two 50 um strips as one.
MAX_BODY_UM = 500.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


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


def element_line(name, nodes, model, params):
    words = [name] + list(nodes) + [model] + [f"{key}={value}" for key, value in params.items()]
    return " ".join(words)


# PARSING
class Element:
    def __init__(self, line_number, name, nodes, model, params):
        self.line_number, self.name, self.nodes, self.model, self.params = line_number, name, nodes, model, params


class Capacitor:
    def __init__(self, line_number, name, nodes, value):
        self.line_number, self.name, self.nodes, self.value = line_number, name, nodes, value


def parse(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    items, ports = [], set()
    for line_number, line in enumerate(lines, 1):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            ports.update(stripped.split()[2:])
        if lowered.startswith("x"):
            name, nodes, model, params = parse_element(stripped, line_number)
            if model.startswith(RESISTOR_MODEL):
                if len(nodes) != 3:
                    raise NetlistError(f"line {line_number}: a resistor needs three nodes, found {len(nodes)}")
                if "l" not in params:
                    raise NetlistError(f"line {line_number}: resistor {name} has no length")
                number(params["l"], line_number)
            items.append(Element(line_number, name, nodes, model, params))
        elif lowered.startswith("c"):
            words = stripped.split()
            if len(words) != 4:
                raise NetlistError(f"line {line_number}: a capacitor needs two nodes and a value: '{stripped}'")
            items.append(Capacitor(line_number, words[0], words[1:3], number(words[3], line_number)))
        else:
            items.append(line)
    return items, ports


# SERIES STRIPS
def joints(items, ports):
    """Nodes that join exactly two strips of one resistor kind (model, width and body net) and
    reach nothing else but wiring capacitors."""
    terminals, elsewhere, kinds = Counter(), Counter(), defaultdict(set)
    for item in items:
        if isinstance(item, Element):
            if item.model.startswith(RESISTOR_MODEL):
                kind = (item.model, item.params.get("w"), item.nodes[2])
                for node in item.nodes[:2]:
                    terminals[node] += 1
                    kinds[node].add(kind)
                elsewhere[item.nodes[2]] += 1
            else:
                for node in item.nodes:
                    elsewhere[node] += 1
    return {node for node, count in terminals.items()
            if count == 2 and not elsewhere[node] and node not in ports and len(kinds[node]) == 1}


def merge_series(items, ports):
    """Chains of strips as bodies of at most MAX_BODY_UM, and where each removed joint's
    capacitance goes: half to each end of its body."""
    inner = joints(items, ports)
    strips = [item for item in items if isinstance(item, Element) and item.model.startswith(RESISTOR_MODEL)]
    at_node = defaultdict(list)
    for strip in strips:
        for node in strip.nodes[:2]:
            at_node[node].append(strip)

    used, bodies, moved = set(), {}, {}
    for start in strips:
        if id(start) in used or (start.nodes[0] in inner and start.nodes[1] in inner):
            continue
        # walk the chain from its end that is no joint
        node = start.nodes[1] if start.nodes[0] in inner else start.nodes[0]
        chain, strip = [], start
        while True:
            used.add(id(strip))
            far = strip.nodes[1] if strip.nodes[0] == node else strip.nodes[0]
            chain.append((strip, node, far))
            if far not in inner:
                break
            node = far
            strip = next(other for other in at_node[far] if other is not strip)
        group, length = [], 0.0
        for link in chain + [None]:
            strip = link[0] if link else None
            strip_length = number(strip.params["l"], strip.line_number) if strip else None
            if group and (strip is None or length + strip_length > MAX_BODY_UM + 1e-9):
                first, last = group[0], group[-1]
                bodies[id(first[0])] = (first[1], last[2], length)
                for _, _, joint in group[:-1]:
                    moved[joint] = (first[1], last[2])
                for member, _, _ in group[1:]:
                    bodies[id(member)] = None
                group, length = [], 0.0
            if strip is None:
                break
            group.append(link)
            length += strip_length
    if any(id(strip) not in used for strip in strips):
        raise NetlistError("a ring of resistor strips with no end")
    return bodies, moved


def spread(capacitor, moved):
    """The capacitor with any removed joint replaced by half of it at each end of its body."""
    parts = [(capacitor.nodes[0], capacitor.nodes[1], capacitor.value)]
    for side in (0, 1):
        spread_parts = []
        for a, b, value in parts:
            node = (a, b)[side]
            if node not in moved:
                spread_parts.append((a, b, value))
                continue
            for end in moved[node]:
                spread_parts.append((end, b, value / 2) if side == 0 else (a, end, value / 2))
        parts = spread_parts
    merged = OrderedDict()
    for a, b, value in parts:
        if a != b:
            key = (a, b)
            merged[key] = merged.get(key, 0.0) + value
    return merged


# PARALLEL UNITS
def merge_key(element):
    nodes, model, params, line_number = element.nodes, element.model, element.params, element.line_number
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
    first = members[0]
    drain = first.nodes[0]
    sums = dict.fromkeys(JUNCTION_KEYS, 0.0)
    for unit in members:
        swapped = unit.nodes[0] != drain
        for key in JUNCTION_KEYS:
            source_key = JUNCTION_SWAP[key] if swapped else key
            sums[key] += number(unit.params.get(source_key, "0"), unit.line_number)
    count = len(members)
    merged = OrderedDict()
    for key, value in first.params.items():
        merged[key] = format_number(sums[key] / count) if key in JUNCTION_KEYS else value
    merged["m"] = str(count)
    merged["mult"] = str(count)
    return element_line(first.name, first.nodes, first.model, merged)


def convert(text):
    items, ports = parse(text)
    bodies, moved = merge_series(items, ports)

    out, groups, order = [], OrderedDict(), []
    capacitors = OrderedDict()
    scaled = False
    for item in items:
        if isinstance(item, str):
            if item.strip().lower().startswith(".ends"):
                order.append(("capacitors", capacitors))
                capacitors = OrderedDict()
            order.append(("line", item))
        elif isinstance(item, Capacitor):
            for key, value in spread(item, moved).items():
                if key not in capacitors:
                    capacitors[key] = [item.name, 0.0]
                capacitors[key][1] += value
        elif item.model.startswith(RESISTOR_MODEL):
            body = bodies[id(item)]
            if body is None:
                continue
            near, far, length = body
            params = OrderedDict(item.params)
            params["l"] = "{" + format_number(length) + "*xhigh_tc}"
            order.append(("line", element_line(item.name, [near, far, item.nodes[2]], item.model, params)))
            scaled = True
        else:
            key = merge_key(item) if is_mosfet(item.model) else None
            if key is None:
                order.append(("line", element_line(item.name, item.nodes, item.model, item.params)))
                continue
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(item)

    for kind, entry in order:
        if kind == "line":
            out.append(entry)
        elif kind == "capacitors":
            named = Counter()
            for (a, b), (name, value) in entry.items():
                named[name] += 1
                unique = name if named[name] == 1 else f"{name}_{named[name]}"
                out.append(f"{unique} {a} {b} {format_number(value)}")
        elif len(groups[entry]) == 1:
            unit = groups[entry][0]
            out.append(element_line(unit.name, unit.nodes, unit.model, unit.params))
        else:
            out.append(merged_line(groups[entry]))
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
    header = (f"* generated by scripts/pex_netlist.py from {args.source}: res_xhigh_po strips in series "
              "merged and their lengths times xhigh_tc, identical parallel MOSFETs merged as m=N mult=N\n")
    with open(args.target, "w") as handle:
        handle.write(header + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
