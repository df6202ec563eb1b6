import os
import sys

from drawing import contact_column, label, poly_contact, rect, start, tap_rail, via1, wire1, write

start("ft_schmitt")


def track1(x0, x1, y):
    rect("met1", min(x0, x1) - 0.145, y - 0.15, max(x0, x1) + 0.145, y + 0.15)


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
    write(target)
