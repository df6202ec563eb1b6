import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20),
}
PIN = {"met1": (68, 16), "met2": (69, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ft_schmitt")


def dbu(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    box = db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def cuts(layer, x0, y0, x1, y1, size, pitch):
    """Square cuts centred in the box where cuts may sit."""
    size_d, pitch_d = dbu(size), dbu(pitch)
    origin = []
    for low, high in ((dbu(x0), dbu(x1)), (dbu(y0), dbu(y1))):
        count = max(1, (high - low - size_d) // pitch_d + 1)
        slack = high - low - size_d - (count - 1) * pitch_d
        origin.append([low + slack // 10 * 5 + i * pitch_d for i in range(count)])
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    for x in origin[0]:
        for y in origin[1]:
            shapes.insert(db.Box(x, y, x + size_d, y + size_d))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def label(net, layer, x, y, port=False):
    purpose = PIN[layer] if port else TEXT[layer]
    shapes = top.shapes(layout.layer(*purpose))
    shapes.insert(db.Text(net, db.Trans(db.Vector(dbu(x), dbu(y)))))
    if port:
        square_pin = db.Box(dbu(x - 0.1), dbu(y - 0.1), dbu(x + 0.1), dbu(y + 0.1))
        shapes.insert(square_pin)


def via1(x, y):
    square("via", x, y, 0.075)
    square("met1", x, y, 0.16)
    square("met2", x, y, 0.16)


def poly_contact(x, y):
    """Licon, li, mcon and a met1 pad centred on a poly pad."""
    square("licon", x, y, 0.085)
    square("npc", x, y, 0.185)
    square("li", x, y, 0.165)
    square("mcon", x, y, 0.085)
    square("met1", x, y, 0.16)


def contact_column(centre, y0, y1):
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.4 + 1e-6) + 1)
    span = (count - 1) * 0.4 + 0.17
    start = y0 + (y1 - y0 - span) / 2
    start = round(start * 200) / 200
    cuts("licon", centre - 0.085, start, centre + 0.085, start + span, 0.17, 0.4)
    cuts("mcon", centre - 0.085, start, centre + 0.085, start + span, 0.17, 0.4)
    rect("li", centre - 0.115, start - 0.08, centre + 0.115, start + span + 0.08)
    rect("met1", centre - 0.145, start - 0.06, centre + 0.145, start + span + 0.06)


def wire1(x, y0, y1):
    rect("met1", x - 0.145, y0, x + 0.145, y1)


def track1(x0, x1, y):
    rect("met1", min(x0, x1) - 0.145, y - 0.15, max(x0, x1) + 0.145, y + 0.15)


def tap_rail(x0, x1, y, kind):
    """Tap strip 0.4 um tall at y, li over it, and a met1 rail 0.8 um tall."""
    implant = "nsdm" if kind == "n" else "psdm"
    rect("tap", x0, y, x1, y + 0.4)
    rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.525)
    cuts("licon", x0 + 0.12, y + 0.115, x1 - 0.12, y + 0.285, 0.17, 0.5)
    rect("li", x0 - 0.2, y + 0.035, x1 + 0.2, y + 0.365)
    cuts("mcon", x0 + 0.12, y + 0.115, x1 - 0.12, y + 0.285, 0.17, 0.5)
    rect("met1", x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.6)


# FLOOR PLAN
# One row: NMOS on the vss rail, PMOS under the vdd rail, each gate one poly
# column from the NMOS across a channel to the PMOS. The signal runs right
# to left: in at the right edge, the trigger, the three inverters, out at the
# left edge. Gate contacts and the short links between stages sit on one met1
# line in the channel. pm runs above the PMOS and nm below the NMOS.

VSS_RAIL = 0.0
NM_Y = 1.25
NMOS_TOP = 2.6
PAD_Y = 3.45
PMOS_Y = 4.3
PM_Y = 5.25
VDD_TAP_Y = 6.9
WELL_Y = 3.9
HEIGHT = VDD_TAP_Y + 0.6

SD = 0.45
PAD_OFFSET = 0.25              # keeps a short gate's pad clear of its own drain link
X_INV3 = 1.0
X_INV2 = 2.6
X_INV1 = 4.2
X_FEEDBACK = 5.8
X_INPUT = 9.3
ROW_END = X_INPUT + 9.35
WIDTH = 19.6


def pair(x, parts, p_width, n_width):
    """PMOS over NMOS with shared gate columns. parts lists the source/drain
    columns as (PMOS net, NMOS net) and the gates as (net, L). Returns the
    column centres and the gate spans."""
    length = sum(SD if len(part) == 2 and isinstance(part[1], str) else part[1] for part in parts)
    p_top, n_bottom = PMOS_Y + p_width, NMOS_TOP - n_width
    rect("diff", x, PMOS_Y, x + length, p_top)
    rect("diff", x, n_bottom, x + length, NMOS_TOP)

    columns, gates = [], []
    cursor = x
    for part in parts:
        if isinstance(part[1], str):
            centre = cursor + SD / 2
            contact_column(centre, PMOS_Y, p_top)
            contact_column(centre, n_bottom, NMOS_TOP)
            columns.append(centre)
            cursor += SD
        else:
            rect("poly", cursor, n_bottom - 0.2, cursor + part[1], p_top + 0.2)
            gates.append((cursor, cursor + part[1]))
            cursor += part[1]
    return columns, gates


def gate_pad(low, high, offset=0.0):
    """Contact on a gate column in the channel, widened where the gate is short."""
    centre = (low + high) / 2 + offset
    if high - low < 0.47:
        rect("poly", centre - 0.235, PAD_Y - 0.235, centre + 0.235, PAD_Y + 0.235)
    poly_contact(centre, PAD_Y)
    return centre


def to_vss(x, y_column):
    wire1(x, VSS_RAIL + 0.4, y_column)


def to_vdd(x, y_column):
    wire1(x, y_column, VDD_TAP_Y)


def inverter(x, gate_net, p_width, n_width):
    """Drain on the left, towards the next stage; sources to the rails."""
    columns, gates = pair(x, [("d", "d"), (gate_net, 0.3), ("vdd", "vss")], p_width, n_width)
    drain, source = columns
    wire1(drain, NMOS_TOP - n_width / 2, PMOS_Y + p_width / 2)
    to_vss(source, NMOS_TOP - 0.1)
    to_vdd(source, PMOS_Y + 0.1)
    return drain, gate_pad(*gates[0], offset=PAD_OFFSET)


# TRIGGER
# Input pair on one diffusion each: x (in) pm (in) vdd over x (in) nm (in) vss.
# The feedback pair shares the x gate: vss (x) pm over nm (x) vdd. Its vss and
# vdd drains cross the other row on met2, at opposite ends so they never meet.

def trigger():
    columns, gates = pair(X_INPUT, [("x", "x"), ("in", 4.0), ("pm", "nm"), ("in", 4.0), ("vdd", "vss")],
                          0.42, 0.42)
    x_drain, middle, source = columns
    wire1(x_drain, NMOS_TOP - 0.21, PMOS_Y + 0.21)
    to_vss(source, NMOS_TOP - 0.1)
    to_vdd(source, PMOS_Y + 0.1)
    in_pads = [gate_pad(*gate) for gate in gates]

    columns, gates = pair(X_FEEDBACK, [("vss", "nm"), ("x", 2.0), ("pm", "vdd")], 0.42, 0.42)
    left, right = columns
    feedback_pad = gate_pad(*gates[0])
    via1(left, PMOS_Y + 0.21)
    rect("met2", left - 0.16, VSS_RAIL + 0.24, left + 0.16, PMOS_Y + 0.37)
    via1(left, VSS_RAIL + 0.4)
    via1(right, NMOS_TOP - 0.21)
    rect("met2", right - 0.16, NMOS_TOP - 0.37, right + 0.16, VDD_TAP_Y + 0.36)
    via1(right, VDD_TAP_Y + 0.2)

    # pm above the PMOS, nm below the NMOS
    wire1(middle, PMOS_Y + 0.1, PM_Y + 0.15)
    wire1(right, PMOS_Y + 0.1, PM_Y + 0.15)
    track1(right, middle, PM_Y)
    label("pm", "met1", (right + middle) / 2, PM_Y)
    wire1(middle, NM_Y - 0.15, NMOS_TOP - 0.1)
    wire1(left, NM_Y - 0.15, NMOS_TOP - 0.1)
    track1(left, middle, NM_Y)
    label("nm", "met1", (left + middle) / 2, NM_Y)
    return x_drain, feedback_pad, in_pads


def build():
    # SUPPLY RAILS, TAPS AND WELL
    tap_rail(0.2, WIDTH - 0.2, VSS_RAIL + 0.2, "p")
    tap_rail(0.2, WIDTH - 0.2, VDD_TAP_Y, "n")
    rect("nwell", 0.0, WELL_Y, WIDTH, HEIGHT)
    label("vss", "met1", 1.0, VSS_RAIL + 0.4, port=True)
    label("vdd", "met1", 1.0, VDD_TAP_Y + 0.2, port=True)

    # IMPLANTS
    # One band for each row, as tall as its widest device, so that no two
    # strips leave a sliver of implant spacing between them.
    rect("nsdm", X_INV3 - 0.125, NMOS_TOP - 1.125, ROW_END + 0.125, NMOS_TOP + 0.125)
    rect("psdm", X_INV3 - 0.125, PMOS_Y - 0.125, ROW_END + 0.125, PMOS_Y + 2.125)

    # STAGES
    # The buffer widens stage by stage towards the standard-cell load.
    x_drain, feedback_pad, in_pads = trigger()
    xb1_drain, inv1_pad = inverter(X_INV1, "x", 0.84, 0.42)
    xb2_drain, inv2_pad = inverter(X_INV2, "xb1", 0.84, 0.42)
    out_drain, inv3_pad = inverter(X_INV3, "xb2", 2.0, 1.0)

    # LINKS IN THE CHANNEL
    track1(inv1_pad, x_drain, PAD_Y)
    label("x", "met1", (feedback_pad + x_drain) / 2, PAD_Y)
    track1(inv2_pad, xb1_drain, PAD_Y)
    label("xb1", "met1", (inv2_pad + xb1_drain) / 2, PAD_Y)
    track1(inv3_pad, xb2_drain, PAD_Y)
    label("xb2", "met1", (inv3_pad + xb2_drain) / 2, PAD_Y)

    # PINS
    # q0 floats while its stage charges, so in keeps to the right of the
    # input pair, away from x and the buffer, on the shortest way to the edge.
    track1(in_pads[0], in_pads[1], PAD_Y)
    via1(in_pads[1], PAD_Y)
    rect("met2", in_pads[1] - 0.16, PAD_Y - 0.2, WIDTH, PAD_Y + 0.2)
    label("in", "met2", WIDTH - 0.5, PAD_Y, port=True)
    via1(out_drain, PAD_Y)
    rect("met2", 0.0, PAD_Y - 0.2, out_drain + 0.16, PAD_Y + 0.2)
    label("out", "met2", 0.5, PAD_Y, port=True)


if __name__ == "__main__":
    build()
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ft_schmitt.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
