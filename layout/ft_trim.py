import os
import sys

from drawing import contact_column, cuts, label, rect, square, start, via1, via2, write

start("ft_trim")


def tap_to_met1(x, y):
    """Mcon and a met1 pad on li."""
    square("mcon", x, y, 0.085)
    square("met1", x, y, 0.16)


# UNITS AND GROUPS
# The input leg is diode-connected (drain on iin). The base leg is always on,
# and each binary leg reaches iout through its own switch.
BASE_UNITS = 70
GROUPS = {                      # units, middle node, drain
    "input": (100, "xi", "iin"),
    "base": (BASE_UNITS, "x70", "iout"),
    "leg1": (1, "x1", "y1"),
    "leg2": (2, "x2", "y2"),
    "leg4": (4, "x4", "y4"),
    "leg8": (8, "x8", "y8"),
    "leg16": (16, "x16", "y16"),
    "leg32": (32, "x32", "y32"),
}
LEG_BITS = (1, 2, 4, 8, 16, 32)

# FLOOR PLAN
# A unit is one vertical W 1 strip: source band, the L 20 device, then the
# W 4 L 1 device as four W 1 fingers. A row's gates are poly lines across all
# its columns, contacted only in a gap at each end, so every unit is the same
# drawing and the strips sit at the minimum diffusion gap. An odd count of
# rows and columns gives leg 1 a centre slot.
ROWS = 5
COLUMNS = 47                    # 235 slots for 233 units, 62 um of strips
PITCH = 1.27
UNIT_W = 1.0
LONG_L = 20.0
SHORT_L = 1.0
FINGERS = 4
SD = 0.35
SOURCE_SD = 0.3
TAP_GAP = 0.27
TAP_H = 0.41
BLOCK = 2 * TAP_GAP + TAP_H     # p-tap strip under each row's source band
ROW_PITCH = BLOCK + SOURCE_SD + LONG_L + FINGERS * SHORT_L + (FINGERS + 1) * SD

EDGE = 1.0
GAP = 0.9                       # dummy column to array, holds the iin contacts
GATE_TAP = 0.4                  # poly contact centre from the diffusion edge
DUMMY_LEFT = EDGE
ARRAY_X = DUMMY_LEFT + UNIT_W + GAP
ARRAY_RIGHT = ARRAY_X + (COLUMNS - 1) * PITCH + UNIT_W
DUMMY_RIGHT = ARRAY_RIGHT + GAP
WIDTH = DUMMY_RIGHT + UNIT_W + EDGE
CENTRE_X = WIDTH / 2
COLUMN_X = [DUMMY_LEFT] + [ARRAY_X + c * PITCH for c in range(COLUMNS)] + [DUMMY_RIGHT]
IIN_X = (ARRAY_X - GATE_TAP, ARRAY_RIGHT + GATE_TAP)
OUTER_X = (DUMMY_LEFT - GATE_TAP, DUMMY_RIGHT + UNIT_W + GATE_TAP)

# The dummy rows hold only the part of a unit that faces the array: the
# fingers below it and the source band with 2 um of gate above it. The rest of
# an L 20 dummy lies 20 um from any active device and would add 40 um of height.
VSS_TAP_Y = 0.3
IOUT_Y = 1.6
SWITCH_Y = 2.2
SWITCH_W = 0.5
SWITCH_L = 2.0
FOOT_Y = 3.6
ROW_Y = FOOT_Y + (FINGERS + 1) * SD + FINGERS * SHORT_L
HEAD_Y = ROW_Y + ROWS * ROW_PITCH
HEAD_L = 2.0
HEAD_TOP = HEAD_Y + BLOCK + SOURCE_SD + HEAD_L + SD
HEIGHT = HEAD_TOP + 1.45

# Met2 buses over each row's long gates, one per net of the groups in the row
BUSES = ["iin", "xi", "iout", "x70", "y1", "x1", "y2", "x2",
         "y4", "x4", "y8", "x8", "y16", "x16", "y32", "x32"]
BUS_PITCH = 0.8

# Met3 trunks join the rows' buses. Each switch sits under its trim pin with
# its leg's drain trunk over its source. Middle-node trunks sit in mirrored
# pairs about the centre, input's opposite the base leg's.
SWITCH_PITCH = 3.5
SWITCH_X = [CENTRE_X + SWITCH_PITCH * (k - 2.5) for k in range(6)]
SWITCH_SD = 1.225               # gate centre to each contact
TRUNK_X = {"iout": SWITCH_X[2] + SWITCH_SD}
for k, bit in enumerate(LEG_BITS):
    TRUNK_X[f"trim{k}"] = SWITCH_X[k]
    TRUNK_X[f"y{bit}"] = SWITCH_X[k] - SWITCH_SD
for step, (inner, outer) in enumerate((("xi", "x70"), ("x1", "x2"), ("x4", "x8"), ("x16", "x32"))):
    TRUNK_X[inner] = CENTRE_X - 11.0 - step
    TRUNK_X[outer] = CENTRE_X + 11.0 + step
IOUT_PIN_X = SWITCH_X[5] + SWITCH_SD + 2.5
TRIM_VIA_Y = HEIGHT - 3.0       # keeps met3 2 um clear of the trim pins


# UNIT ORDER
# Each slot is paired with its mirror through the centre and both hold the same
# group, which puts every centroid on the centre. Leg 1, the one odd group,
# takes the centre slot. The pairs form three sets (rows 0 and 4, rows 1 and 3,
# the middle row), each group's pairs are shared among the sets in proportion,
# and within a set, going outward by column offset, each pair goes to the group
# furthest behind its share. Input and output units then alternate along every
# row, and every group spreads alike over rows and from centre to ends. Spare
# slots are dummies at the ends of the middle row.

def unit_order():
    centre_row, centre_column = ROWS // 2, COLUMNS // 2
    sets = []
    for row in range(centre_row + 1):
        pairs = []
        for offset in range(centre_column + 1):
            for column in sorted({centre_column - offset, centre_column + offset}):
                if row < centre_row or column < centre_column:
                    pairs.append(((row, column), (ROWS - 1 - row, COLUMNS - 1 - column)))
        sets.append(pairs)

    odd = [name for name, (units, _, _) in GROUPS.items() if units % 2]
    assert len(odd) == 1, "exactly one group can hold the centre slot"
    order = {(centre_row, centre_column): odd[0]}
    remaining = {name: units // 2 for name, (units, _, _) in GROUPS.items()}
    spare = sum(len(pairs) for pairs in sets) - sum(remaining.values())
    assert spare >= 0, "more units than slots"
    assert spare < len(sets[-1]), "spare slots beyond the middle row"
    for _ in range(spare):
        slot, twin = sets[-1].pop()
        order[slot] = order[twin] = None

    for pairs in sets:
        # largest-remainder share of this set
        left = sum(remaining.values())
        share = {name: count * len(pairs) // left for name, count in remaining.items()}
        behind = sorted(remaining, key=lambda name: share[name] - remaining[name] * len(pairs) / left)
        for name in behind[:len(pairs) - sum(share.values())]:
            share[name] += 1
        placed = dict.fromkeys(share, 0)
        for index, (slot, twin) in enumerate(pairs):
            name = max(share, key=lambda group: share[group] * (index + 0.5) / len(pairs) - placed[group])
            placed[name] += 1
            order[slot] = order[twin] = name
        for name in share:
            remaining[name] -= share[name]
    return order


# ROW GEOMETRY

def bus_y(base, net):
    return base + BLOCK + SOURCE_SD + LONG_L / 2 + (BUSES.index(net) - 7.5) * BUS_PITCH


def row_gates(base):
    """(bottom, top) of the long gate and of the four fingers."""
    long_bottom = base + BLOCK + SOURCE_SD
    gates = [(long_bottom, long_bottom + LONG_L)]
    for k in range(FINGERS):
        bottom = long_bottom + LONG_L + SD + k * (SD + SHORT_L)
        gates.append((bottom, bottom + SHORT_L))
    return gates


def tap_block(base):
    """P-tap strip under a row, with the li band that also takes the source contacts."""
    y = base + TAP_GAP
    rect("tap", EDGE - 0.75, y, WIDTH - EDGE + 0.75, y + TAP_H)
    rect("psdm", EDGE - 0.885, base + 0.135, WIDTH - EDGE + 0.885, base + BLOCK - 0.135)
    cuts("licon", EDGE - 0.63, y + 0.12, WIDTH - EDGE + 0.63, y + 0.29, 0.17, 0.5)
    rect("li", EDGE - 0.8, y + 0.035, WIDTH - EDGE + 0.8, base + BLOCK + 0.315)


def unit_strip(x, base, middle, drain):
    """One unit's diffusion, contacts and li lines. A dummy (middle None) takes
    every contact to the source band."""
    rect("diff", x, base + BLOCK, x + UNIT_W, base + ROW_PITCH)
    square("licon", x + 0.5, base + BLOCK + 0.15, 0.085)
    contact_y = [gate[1] + SD / 2 for gate in row_gates(base)]
    for k, y in enumerate(contact_y):
        square("licon", x + (0.15 if k % 2 == 0 else 0.85), y, 0.085)

    low = {"middle": base + 0.5, "drain": base + 0.5}
    if middle is not None:
        for side, net in (("middle", middle), ("drain", drain)):
            y = bus_y(base, net)
            low[side] = y - 0.2
            centre = x + (0.15 if side == "middle" else 0.85)
            tap_to_met1(centre, y)
            via1(centre, y)
    rect("li", x + 0.035, low["middle"], x + 0.265, contact_y[4] + 0.165)
    rect("li", x + 0.735, low["drain"], x + 0.965, contact_y[3] + 0.165)


def gate_column(x, gates):
    """Poly contacts at the end of a row's gate lines, joined by li."""
    for bottom, top_y in gates:
        if top_y - bottom > 2:
            cuts("licon", x - 0.085, bottom + 0.5, x + 0.085, top_y - 0.5, 0.17, 0.5)
            cuts("mcon", x - 0.085, bottom + 0.5, x + 0.085, top_y - 0.5, 0.17, 1.0)
            rect("npc", x - 0.185, bottom + 0.4, x + 0.185, top_y - 0.4)
        else:
            middle = (bottom + top_y) / 2
            square("licon", x, middle, 0.085)
            square("mcon", x, middle, 0.085)
            square("npc", x, middle, 0.185)
    first = gates[0][0] + 0.42 if gates[0][1] - gates[0][0] > 2 else sum(gates[0]) / 2 - 0.165
    rect("li", x - 0.115, first, x + 0.115, sum(gates[-1]) / 2 + 0.165)


def gate_lines(gates, active=None):
    """Poly of one row: the iin lines between the x limits in active, with
    dummy lines on vss beyond them, or one vss line across a dummy row."""
    for bottom, top_y in gates:
        if active:
            rect("poly", active[0] - 0.135, bottom, active[1] + 0.135, top_y)
            rect("poly", DUMMY_LEFT - 0.535, bottom, active[0] - 0.37, top_y)
            rect("poly", active[1] + 0.37, bottom, DUMMY_RIGHT + UNIT_W + 0.535, top_y)
        else:
            rect("poly", DUMMY_LEFT - 0.535, bottom, DUMMY_RIGHT + UNIT_W + 0.535, top_y)
    for x in OUTER_X:
        gate_column(x, gates)


def array_row(row, base, order, trunks):
    tap_block(base)
    rect("nsdm", DUMMY_LEFT - 0.135, base + BLOCK - 0.135,
         DUMMY_RIGHT + UNIT_W + 0.135, base + ROW_PITCH + 0.135)
    groups = [order[(row, column)] for column in range(COLUMNS)]

    # Spare slots lie at the ends of the row. They are dummies beside the end
    # column, moved outward by the difference between the two gaps, so the
    # iin contacts move in with them and every active unit keeps its place.
    spare = next(column for column, group in enumerate(groups) if group is not None)
    assert groups[COLUMNS - spare:] == [None] * spare and None not in groups[spare:COLUMNS - spare]
    shift = GAP - TAP_GAP
    strips = [(DUMMY_LEFT, None), (DUMMY_RIGHT, None)]
    for column, group in enumerate(groups):
        x = ARRAY_X + column * PITCH
        if column < spare:
            x -= shift
        elif column >= COLUMNS - spare:
            x += shift
        strips.append((x, group))
    active = (ARRAY_X + spare * PITCH - GATE_TAP, ARRAY_RIGHT - spare * PITCH + GATE_TAP)

    gates = row_gates(base)
    gate_lines(gates, active)
    for x in active:
        gate_column(x, gates)
        if x not in IIN_X:
            rect("met1", x - 0.145, gates[0][0] + 0.5, x + 0.145, sum(gates[-1]) / 2 + 0.16)
            via1(x, bus_y(base, "iin"))

    present = set()
    for x, group in strips:
        nets = GROUPS[group][1:] if group else (None, None)
        unit_strip(x, base, *nets)
        present.update(nets)

    # buses, iin's to the gate straps at both ends, the rest to their trunks
    for net in BUSES:
        if net not in present:
            continue
        y = bus_y(base, net)
        if net == "iin":
            rect("met2", IIN_X[0] - 0.16, y - 0.16, IIN_X[1] + 0.16, y + 0.16)
            for x in IIN_X:
                via1(x, y)
        else:
            rect("met2", ARRAY_X - 0.1, y - 0.16, ARRAY_RIGHT + 0.1, y + 0.16)
            if net in trunks:
                via2(TRUNK_X[net], y)


# DUMMY ROWS

def foot_row():
    """Fingers of a dummy row below the array, every contact on vss."""
    gates = []
    for k in range(FINGERS):
        bottom = FOOT_Y + SD + k * (SD + SHORT_L)
        gates.append((bottom, bottom + SHORT_L))
    gate_lines(gates)
    rect("nsdm", DUMMY_LEFT - 0.135, SWITCH_Y - 0.135, DUMMY_RIGHT + UNIT_W + 0.135, ROW_Y + 0.135)
    for x in COLUMN_X:
        rect("diff", x, FOOT_Y, x + UNIT_W, ROW_Y)
        for k in range(FINGERS + 1):
            y = FOOT_Y + SD / 2 + k * (SD + SHORT_L)
            square("licon", x + (0.15 if k % 2 == 0 else 0.85), y, 0.085)
        rect("li", x + 0.035, FOOT_Y + SD / 2 - 0.165, x + 0.265, ROW_Y + 0.5)
        rect("li", x + 0.735, FOOT_Y + SD + SHORT_L + SD / 2 - 0.165, x + 0.965, ROW_Y + 0.5)


def head_row():
    """Source band and 2 um of gate of a dummy row above the array."""
    tap_block(HEAD_Y)
    bottom = HEAD_Y + BLOCK + SOURCE_SD
    gate_lines([(bottom, bottom + HEAD_L)])
    rect("nsdm", DUMMY_LEFT - 0.135, HEAD_Y + BLOCK - 0.135, DUMMY_RIGHT + UNIT_W + 0.135, HEAD_TOP + 0.135)
    for x in COLUMN_X:
        rect("diff", x, HEAD_Y + BLOCK, x + UNIT_W, HEAD_TOP)
        square("licon", x + 0.5, HEAD_Y + BLOCK + 0.15, 0.085)
        square("licon", x + 0.15, HEAD_TOP - SD / 2, 0.085)
        rect("li", x + 0.035, HEAD_Y + 0.5, x + 0.265, HEAD_TOP - SD / 2 + 0.165)


# SWITCHES
# Source on the leg's drain at the left, drain on iout at the right, gate
# contact above the diffusion under the trim trunk.

def switch(x):
    left = x - SWITCH_L / 2 - 0.45
    rect("diff", left, SWITCH_Y, left + SWITCH_L + 0.9, SWITCH_Y + SWITCH_W)
    rect("poly", x - SWITCH_L / 2, SWITCH_Y - 0.13, x + SWITCH_L / 2, SWITCH_Y + SWITCH_W + 0.63)
    head = SWITCH_Y + SWITCH_W + 0.415
    square("licon", x, head, 0.085)
    square("npc", x, head, 0.185)
    square("li", x, head, 0.165)
    tap_to_met1(x, head)
    for centre in (x - SWITCH_SD, x + SWITCH_SD):
        contact_column(centre, SWITCH_Y, SWITCH_Y + SWITCH_W)
    # drain down to the iout line
    rect("met1", x + SWITCH_SD - 0.145, IOUT_Y - 0.15, x + SWITCH_SD + 0.145, SWITCH_Y + 0.25)
    return head


def trunk(net, y_low, y_high):
    x = TRUNK_X[net]
    rect("met3", x - 0.2, y_low - 0.25, x + 0.2, y_high + 0.25)


def build():
    order = unit_order()
    bases = [ROW_Y + row * ROW_PITCH for row in range(ROWS)]
    rows_of = {}
    for (row, _), group in order.items():
        for net in GROUPS[group][1:] if group else ():
            rows_of.setdefault(net, set()).add(bases[row])
    trunks = {net for net in TRUNK_X if net.startswith(("y", "iout")) or len(rows_of.get(net, ())) > 1}

    # SUPPLY RAILS AND TAPS
    rect("tap", EDGE - 0.75, VSS_TAP_Y, WIDTH - EDGE + 0.75, VSS_TAP_Y + 0.4)
    rect("psdm", EDGE - 0.885, VSS_TAP_Y - 0.135, WIDTH - EDGE + 0.885, VSS_TAP_Y + 0.535)
    cuts("licon", EDGE - 0.63, VSS_TAP_Y + 0.115, WIDTH - EDGE + 0.63, VSS_TAP_Y + 0.285, 0.17, 0.5)
    cuts("mcon", EDGE - 0.63, VSS_TAP_Y + 0.115, WIDTH - EDGE + 0.63, VSS_TAP_Y + 0.285, 0.17, 0.5)
    rect("li", EDGE - 0.8, VSS_TAP_Y + 0.035, WIDTH - EDGE + 0.8, VSS_TAP_Y + 0.365)
    rect("met1", 0, 0, WIDTH, 1.0)
    rect("met1", 0, HEIGHT - 1.0, WIDTH, HEIGHT)
    label("vss", "met1", 1.0, 0.5, port=True)
    label("vdd", "met1", 1.0, HEIGHT - 0.5, port=True)

    # vss straps at both edges over the dummies' gate contacts and every tap
    for x in OUTER_X:
        rect("li", x - 0.115, VSS_TAP_Y + 0.1, x + 0.115, HEAD_TOP)
        rect("met1", x - 0.25, 0, x + 0.25, HEAD_TOP)
        for base in bases + [HEAD_Y]:
            square("mcon", x, base + TAP_GAP + 0.205, 0.085)

    # ARRAY
    for row, base in enumerate(bases):
        array_row(row, base, order, trunks)
    for x in IIN_X:
        rect("met1", x - 0.145, ROW_Y + BLOCK + SOURCE_SD, x + 0.145, HEAD_Y - SD)
    foot_row()
    head_row()

    # SWITCHES AND TRUNKS
    contact_y = SWITCH_Y + SWITCH_W / 2
    rect("met1", SWITCH_X[0] + SWITCH_SD - 0.145, IOUT_Y - 0.15, IOUT_PIN_X + 0.16, IOUT_Y + 0.15)
    for k, x in enumerate(SWITCH_X):
        head = switch(x)
        via1(x, head)
        via2(x, head)
        trunk(f"trim{k}", head, TRIM_VIA_Y)
        via1(x - SWITCH_SD, contact_y)
        via2(x - SWITCH_SD, contact_y)
    via1(TRUNK_X["iout"], contact_y)
    via2(TRUNK_X["iout"], contact_y)
    for net in sorted(trunks):
        low = contact_y if net.startswith(("y", "iout")) else bus_y(min(rows_of[net]), net)
        trunk(net, low, bus_y(max(rows_of[net]), net))

    # INNER NET LABELS, on the bus nearest the middle row
    middle_base = bases[ROWS // 2]
    for net in rows_of:
        if net not in ("iin", "iout"):
            base = min(rows_of[net], key=lambda y: abs(y - middle_base))
            label(net, "met2", ARRAY_X + 0.6, bus_y(base, net))

    # PINS
    for k, x in enumerate(SWITCH_X):
        rect("met2", x - 0.2, TRIM_VIA_Y - 0.2, x + 0.2, HEIGHT)
        via2(x, TRIM_VIA_Y)
        label(f"trim{k}", "met2", x, HEIGHT - 0.3, port=True)
    rect("met2", IOUT_PIN_X - 0.2, 0, IOUT_PIN_X + 0.2, IOUT_Y + 0.16)
    via1(IOUT_PIN_X, IOUT_Y)
    label("iout", "met2", IOUT_PIN_X, 0.3, port=True)
    iin_y = middle_base + BLOCK / 2
    rect("met2", 0, iin_y - 0.2, IIN_X[0] + 0.16, iin_y + 0.2)
    via1(IIN_X[0], iin_y)
    label("iin", "met2", 0.3, iin_y, port=True)


if __name__ == "__main__":
    build()
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ft_trim.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    write(target)
