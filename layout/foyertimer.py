import os
import sys

import klayout.db as db

from drawing import PIN, dbu, label, layout, rect, start, via1, via2, write

# The 32.768 kHz macro is the same floor plan around its own ring.
VARIANTS = {"8k": ("foyertimer", "ft_ring"), "32k": ("foyertimer_32k", "ft_ring_32k")}
MACRO, RING = VARIANTS[sys.argv[3] if len(sys.argv) > 3 else "8k"]
LEAVES = (RING, "ft_schmitt", "ft_iref", "ft_trim")

# FLOOR PLAN
# ft_ring along the bottom, with ft_schmitt in the empty corner of its own cell at the left end of
# the q0 track, so q0 is a few microns long and clk leaves the left edge. ft_iref and ft_trim sit
# above the ring with the iref route in the channel between them. vdd and vss leave the top
# edge at the right, vss by a spine down the ring's right side to its bottom rail.
EDGE = 1.0                  # clear band inside the macro's boundary
ROW_GAP = 1.5               # ft_ring's top to the upper row
CHANNEL = 9.0               # between ft_iref and ft_trim: iref route, shields, vss straps
SPINE_WIDTH = 2.0
SPINE_GAP = 1.0
TOP_MARGIN = 1.0            # above the upper row, for the trim pins
SHIELD_OFFSET = 1.0         # route centre to shield centre
ROUTE_WIDTH = 0.3
RAIL_WIDTH = 0.8

# Inside ft_ring. Its lower left corner below the nwell is empty: ft_schmitt sits there, its
# supply column at x 2.5 runs down to the vss rail and up to the left vdd column.
SCHMITT_X = 3.5
SUPPLY_COLUMN_X = 2.5
RING_Q0_X = 27.2            # via2 onto the q0 track's left end
RING_Q0_Y = 13.4
RING_SHIELD_X = 25.55       # ring's vss met2 joiner beside the q0 track
RING_BUS_Y = 56.2           # met1 gate bus between the mirror rows
RING_DROPS_X = (15.75, 16.2, 20.85, 45.85, 89.85, 133.85)
RING_VSS_RAIL_Y = 0.4
RING_VDD_RAIL_Y = 78.2      # top n-tap rail
RING_VDD_TAP_Y = 33.8       # lower n-tap rail, joined to the left vdd column

top = start(MACRO)


def pin(net, layer, x0, y0, x1, y1):
    purpose = layout.layer(*PIN[layer])
    rect(layer, x0, y0, x1, y1)
    top.shapes(purpose).insert(db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))
    top.shapes(purpose).insert(db.Text(net, db.Trans(db.Vector(dbu((x0 + x1) / 2), dbu((y0 + y1) / 2)))))


# LEAF CELLS

class Leaf:
    """A leaf cell read from its GDS, placed by the lower-left corner of its bounding box."""

    def __init__(self, name, folder):
        source = db.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        cells = [cell for cell in source.top_cells() if cell.name == name]
        if len(cells) != 1:
            raise SystemExit(f"{name}.gds has no single top cell {name}")
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cells[0])
        box = self.cell.dbbox()
        self.width, self.height = box.width(), box.height()
        self.origin = (box.left, box.bottom)
        self.pins = {}
        for info in (db.LayerInfo(*PIN["met1"]), db.LayerInfo(*PIN["met2"])):
            index = layout.find_layer(info)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    self.pins[shape.text.string] = (point.x * layout.dbu - box.left,
                                                    point.y * layout.dbu - box.bottom, info.layer)
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y
        shift = db.DVector(x - self.origin[0], y - self.origin[1])
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(shift)))

    def pin(self, net):
        if net not in self.pins:
            raise SystemExit(f"{self.cell.name} has no pin {net}")
        dx, dy, _ = self.pins[net]
        return self.x + dx, self.y + dy

    def local(self, dx, dy):
        """A point in the leaf's drawing coordinates."""
        return self.x + dx - self.origin[0], self.y + dy - self.origin[1]

    def place_local(self, other, x, y):
        """Places this leaf with its lower left corner at a point of another leaf's drawing."""
        self.place(*other.local(x, y))

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height


# SHIELDED ROUTES
# A route and a vss shield on each side of it, on one metal. The shields follow the route's
# corners at a fixed offset, so the route sees the same coupling along its whole length.

def path(layer, points, width=ROUTE_WIDTH):
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def offset(points, distance):
    """The Manhattan polyline moved sideways by distance (positive to the left of travel)."""
    def normal(a, b):
        dx, dy = b[0] - a[0], b[1] - a[1]
        length = abs(dx) + abs(dy)
        return (-dy / length, dx / length)
    moved = []
    for index, point in enumerate(points):
        normals = []
        if index > 0:
            normals.append(normal(points[index - 1], point))
        if index < len(points) - 1:
            normals.append(normal(point, points[index + 1]))
        nx = sum(n[0] for n in normals) if len(normals) == 2 and normals[0] != normals[1] else normals[0][0]
        ny = sum(n[1] for n in normals) if len(normals) == 2 and normals[0] != normals[1] else normals[0][1]
        moved.append((point[0] + distance * nx, point[1] + distance * ny))
    return moved


def shielded(layer, points):
    """Draws the route and its two shields."""
    path(layer, points)
    for side in (1, -1):
        path(layer, offset(points, side * SHIELD_OFFSET))


def build(folder):
    leaves = {name: Leaf(name, folder) for name in LEAVES}
    ring, schmitt, iref, trim = (leaves[name] for name in LEAVES)

    # PLACEMENT
    ring.place(EDGE, EDGE)
    schmitt_in = schmitt.pins["in"]
    schmitt.place_local(ring, SCHMITT_X, RING_Q0_Y - schmitt_in[1])
    base = ring.top + ROW_GAP
    iref.place(EDGE, base)
    trim.place(iref.right + CHANNEL, base)

    spine_vss = ring.right + SPINE_GAP
    spine_vdd = trim.right + 2 * SPINE_GAP
    width = spine_vss + SPINE_WIDTH + EDGE
    height = max(iref.top, trim.top) + TOP_MARGIN
    if spine_vdd + SPINE_WIDTH > ring.right - 1.0:
        raise SystemExit("no room for the vdd spine beside ft_trim")
    rect("boundary", 0.0, 0.0, width, height)

    # Q0
    # Over the ring's vss joiner on met3, whose shields drop to the joiner.
    x_in, y_q0 = schmitt.pin("in")
    x_ring, y_ring = ring.local(RING_Q0_X, RING_Q0_Y)
    joiner, _ = ring.local(RING_SHIELD_X, RING_Q0_Y)
    via2(x_in, y_q0)
    via2(x_ring, y_ring)
    path("met3", [(x_in, y_q0), (x_ring, y_ring)])
    for side in (-1, 1):
        y = y_q0 + side * SHIELD_OFFSET
        path("met3", [(x_in, y), (joiner, y)])
        via2(joiner, y)
    label("q0", "met3", (x_in + x_ring) / 2, y_q0)

    # CLK TO THE LEFT EDGE
    x_out, y_clk = schmitt.pin("out")
    rect("met2", 0.0, y_clk - 0.2, x_out, y_clk + 0.2)
    pin("clk", "met2", 0.0, y_clk - 0.2, 0.6, y_clk + 0.2)

    # IREF ACROSS THE CHANNEL
    # Out of ft_iref, down or up the middle of the channel, into ft_trim. The shields drop to two
    # vss straps that run up the channel from the leaves' bottom rails.
    x_from, y_from = iref.pin("iref")
    x_to, y_to = trim.pin("iin")
    middle = (iref.right + trim.x) / 2
    points = [(iref.right, y_from), (middle, y_from), (middle, y_to), (trim.x, y_to)]
    if abs(y_from - y_to) < 0.01:
        points = [points[0], points[-1]]
    path("met2", [(x_from, y_from), (iref.right, y_from)])
    path("met2", [(trim.x, y_to), (x_to, y_to)])
    shielded("met2", points)
    label("iref", "met2", middle, y_from)
    vss_rail_y = iref.y + RAIL_WIDTH / 2
    for strap, y_shield in ((middle - CHANNEL / 2 + 1.0, y_from), (middle + CHANNEL / 2 - 1.0, y_to)):
        rect("met1", strap - 0.4, vss_rail_y - RAIL_WIDTH / 2, strap + 0.4, y_shield + SHIELD_OFFSET + 0.4)
        for side in (-1, 1):
            via1(strap, y_shield + side * SHIELD_OFFSET)
    rect("met1", iref.right - 0.5, vss_rail_y - RAIL_WIDTH / 2, trim.x + 0.5, vss_rail_y + RAIL_WIDTH / 2)
    vdd_rail_y = iref.top - RAIL_WIDTH / 2
    trim_vdd_y = trim.top - RAIL_WIDTH / 2
    rect("met1", iref.right - 0.5, vdd_rail_y - RAIL_WIDTH / 2, middle + 0.4, vdd_rail_y + RAIL_WIDTH / 2)
    rect("met1", middle - 0.4, trim_vdd_y - RAIL_WIDTH / 2, trim.x + 0.5, trim_vdd_y + RAIL_WIDTH / 2)
    rect("met1", middle - 0.4, min(vdd_rail_y, trim_vdd_y) - RAIL_WIDTH / 2, middle + 0.4,
         max(vdd_rail_y, trim_vdd_y) + RAIL_WIDTH / 2)

    # RINGIN FROM FT_TRIM DOWN TO THE RING'S GATE BUS
    x_iout, y_iout = trim.pin("iout")
    y_bus = ring.local(0.0, RING_BUS_Y)[1]
    clearance = min(abs(ring.local(x, 0.0)[0] - x_iout) for x in RING_DROPS_X)
    if clearance < SHIELD_OFFSET + 1.0:
        raise SystemExit(f"the ringin drop at x {x_iout:.2f} runs into a met3 drop of ft_ring")
    top_via = trim.y - 0.6
    rect("met2", x_iout - 0.2, top_via, x_iout + 0.2, y_iout)
    via2(x_iout, top_via)
    via2(x_iout, y_bus)
    via1(x_iout, y_bus)
    path("met3", [(x_iout, top_via), (x_iout, y_bus)])
    label("ringin", "met3", x_iout, (top_via + y_bus) / 2)
    # The shields reach vss at the top through ft_trim's bottom rail.
    for side in (-1, 1):
        x = x_iout + side * SHIELD_OFFSET
        path("met3", [(x, y_bus), (x, vss_rail_y)])
        via2(x, vss_rail_y)
        via1(x, vss_rail_y)

    # SUPPLY SPINES
    # vdd comes down beside ft_trim onto the ring's top rail, vss down the ring's right side to
    # its bottom rail. ft_iref's rails meet ft_trim's across the channel above.
    ring_vss = ring.local(0.0, RING_VSS_RAIL_Y)[1]
    ring_vdd = ring.local(0.0, RING_VDD_RAIL_Y)[1]
    for net, spine, bottom in (("vdd", spine_vdd, ring_vdd - RAIL_WIDTH / 2), ("vss", spine_vss, ring_vss - RAIL_WIDTH / 2)):
        rect("met2", spine, bottom, spine + SPINE_WIDTH, height)
        pin(net, "met2", spine, height - 2.0, spine + SPINE_WIDTH, height)
    for x in (spine_vdd + 0.5, spine_vdd + 1.5):
        via1(x, ring_vdd)
    joints = ((ring.right, ring_vss, spine_vss),
              (trim.right, vss_rail_y, spine_vss),
              (trim.right, trim_vdd_y, spine_vdd))
    for edge, y, spine in joints:
        rect("met1", edge - 0.5, y - RAIL_WIDTH / 2, spine + SPINE_WIDTH, y + RAIL_WIDTH / 2)
        for x in (spine + 0.5, spine + 1.5):
            via1(x, y)

    # ft_schmitt's rails reach the ring's by one met1 column at its left: vss runs down to the
    # ring's bottom rail and vdd up to the ring's left vdd column, so the two never overlap.
    column = ring.local(SUPPLY_COLUMN_X, 0.0)[0]
    for leaf_y, ring_y in ((schmitt.y + RAIL_WIDTH / 2, ring.local(0.0, RING_VSS_RAIL_Y)[1]),
                           (schmitt.top - RAIL_WIDTH / 2, ring.local(0.0, RING_VDD_TAP_Y)[1])):
        rect("met1", column - 0.4, leaf_y - RAIL_WIDTH / 2, schmitt.x + 0.5, leaf_y + RAIL_WIDTH / 2)
        rect("met1", column - 0.4, min(leaf_y, ring_y) - RAIL_WIDTH / 2, column + 0.4,
             max(leaf_y, ring_y) + RAIL_WIDTH / 2)

    # TRIM PINS ON THE TOP EDGE
    for bit in range(6):
        x, y = trim.pin(f"trim{bit}")
        rect("met2", x - 0.2, y, x + 0.2, height)
        pin(f"trim{bit}", "met2", x - 0.2, height - 0.6, x + 0.2, height)

    return width, height


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(folder, MACRO + ".gds")
    build(folder)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    write(target)
