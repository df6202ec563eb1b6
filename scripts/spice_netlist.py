"""Reading SPICE netlists into subcircuits, and flattening one of them to its kit devices."""

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
RAILS = ("vdd", "vss")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix, or None for an expression such as {434.5*xhigh_tc}."""
    found = NUMBER.match(text.lower())
    if not found:
        return None
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


class Element:
    def __init__(self, name, nodes, model, params, line):
        self.name, self.nodes, self.model, self.params, self.line = name, nodes, model, params, line

    def value(self, key, default=None):
        """A numeric parameter; an expression or a missing key without a default is an error."""
        if key not in self.params:
            if default is None:
                raise NetlistError(f"line {self.line}: {self.name} has no {key}")
            return default
        found = number(self.params[key])
        if found is None:
            raise NetlistError(f"line {self.line}: {self.name} {key}={self.params[key]} is not a number")
        return found


class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports, self.elements = name, ports, []


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lowercased, with their first line numbers."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number_, line.strip()])
    return [(number_, line.lower()) for number_, line in joined]


def split_element(line, number_):
    words = line.replace(" = ", "=").split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    head, tail = words[:split], words[split:]
    params = {}
    for word in tail:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number_}: parameter '{word}' is not key=value")
        params[key] = value
    return head, params


def parse(text):
    """Subcircuits by name, and the top level as a subcircuit named ''."""
    top = Subcircuit("", [])
    subcircuits, current = {"": top}, top
    control = False
    for number_, line in logical_lines(text):
        word = line.split()[0]
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control:
            continue
        if word == ".subckt":
            head, _ = split_element(line, number_)
            if len(head) < 2:
                raise NetlistError(f"line {number_}: .subckt without a name")
            if current is not top:
                raise NetlistError(f"line {number_}: nested .subckt")
            current = Subcircuit(head[1], head[2:])
            subcircuits[head[1]] = current
        elif word == ".ends":
            if current is top:
                raise NetlistError(f"line {number_}: .ends without .subckt")
            current = top
        elif word.startswith("."):
            continue
        elif word[0] == "x":
            head, params = split_element(line, number_)
            if len(head) < 3:
                raise NetlistError(f"line {number_}: no nodes and model in '{line}'")
            current.elements.append(Element(head[0], head[1:-1], head[-1], params, number_))
        else:
            head, params = split_element(line, number_)
            count = 4 if word[0] in "efgh" else 2
            if len(head) < count + 1:
                raise NetlistError(f"line {number_}: too few fields in '{line}'")
            if len(head) > count + 1:
                params.setdefault("value", head[count + 1])
            current.elements.append(Element(head[0], head[1:count + 1], word[0], params, number_))
    if current is not top:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits


class Device:
    """A kit device or primitive element of a flattened subcircuit, with its nets named as a flat
    extraction names them (xring/n0 is xring_n0)."""

    def __init__(self, path, nodes, model, element):
        self.path, self.nodes, self.model, self.element = path, nodes, model, element

    def __repr__(self):
        return f"Device({self.path}, {self.nodes}, {self.model})"


def flatten(subcircuits, name):
    """Every leaf of subcircuit name: its kit devices and primitive elements, by dotted path."""
    if name not in subcircuits:
        raise NetlistError(f"no .subckt {name} in the netlist")
    devices = []

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {cell.name} nests too deep")
        for element in cell.elements:
            nets = []
            for node in element.nodes:
                if node in mapping:
                    nets.append(mapping[node])
                elif node in ("0", "gnd") or not prefix:
                    nets.append(node)
                else:
                    nets.append(prefix.replace(".", "_") + "_" + node)
            path = f"{prefix}.{element.name}" if prefix else element.name
            child = subcircuits.get(element.model) if element.name[0] == "x" else None
            if child is None:
                devices.append(Device(path, nets, element.model, element))
                continue
            if len(child.ports) != len(nets):
                raise NetlistError(f"line {element.line}: {element.name} has {len(nets)} nodes, "
                                   f"{child.name} has {len(child.ports)} ports")
            walk(child, path, dict(zip(child.ports, nets)), depth + 1)

    top = subcircuits[name]
    walk(top, "", {port: port for port in top.ports}, 0)
    return devices


def is_mosfet(model):
    return re.match(r"sky130_fd_pr__[np]fet_", model) is not None


def is_resistor(model):
    return model.startswith("sky130_fd_pr__res_")


def is_mim(model):
    return model.startswith("sky130_fd_pr__cap_mim")
