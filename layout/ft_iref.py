import os
import sys

from drawing import cuts, label, mim, mim_contact, plate_to_vss, poly_contact, rect, square, start, strip, stub, tap_rail, via1, via2, wire1, write

start("ft_iref")


# NMOS STRIPS

def nmos_strip(x, y, width, parts, head_side, bar=False):
    """An NMOS strip, with the centres of its gates for the stubs above them."""
    columns, gates, contact_y = strip(x, y, width, parts, "n", head_side, bar=bar)
    return columns, [(low + high) / 2 for low, high in gates], contact_y


# PMOS COLUMNS
# The PMOS stacks stand upright: each is a column of diffusion with its source
# at the top and the gate rows running across it. A contact row sits between
# two gate rows, so every stack node has metal for its label.

def contact_row(x0, x1, y):
    cuts("licon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.4)
    cuts("mcon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.4)
    rect("li", x0 + 0.04, y - 0.115, x1 - 0.04, y + 0.115)
    rect("met1", x0 + 0.06, y - 0.145, x1 - 0.06, y + 0.145)


def column(x0, width, bottom):
    """Diffusion from bottom to the top of the stack, contact rows at the
    source and at every node below it, down to the row at bottom."""
    rect("diff", x0, bottom, x0 + width, PMOS_TOP)
    rect("psdm", x0 - 0.125, bottom - 0.125, x0 + width + 0.125, PMOS_TOP + 0.125)
    for y in NODE_Y[:7]:
        if y - NODE_SD / 2 > bottom:
            contact_row(x0, x0 + width, y)
    contact_row(x0, x0 + width, bottom + END_SD / 2)


def plate_drop(x_plate, y, x_drop, track_y):
    """Top plate out on met4 to a via3, then down on met3 to a met2 track."""
    mim_contact(x_plate, y)
    rect("met4", x_drop - 0.25, y - 0.25, x_plate + 0.25, y + 0.25)
    square("via3", x_drop, y, 0.1)
    rect("met3", x_drop - 0.25, track_y - 0.25, x_drop + 0.25, y + 0.25)
    via2(x_drop, track_y)


# FLOOR PLAN
# Resistor array at the left, PMOS stacks in one nwell at the right above the
# NMOS row, and a channel of met2 tracks between the NMOS row and the stacks.
# The capacitors sit over the PMOS stacks on met3 and capm.

WIDTH = 89.2
VSS_RAIL = 0.0

# Resistor array: 44 strips at 0.83 um pitch. Each of the ten segments is four
# strips of 108.625 um joined in a serpentine, so that every segment end lands
# at the bottom. xrg is two strips of 50 um joined at the top, both ends at the
# bottom beside the NMOS core.
RES_X = 1.3
RES_PITCH = 0.83
RES_HALF = 0.175
RES_Y = 1.8
RES_END = 2.08
SEGMENT_STRIP = 108.625
GATE_STRIP = 50.0
DUMMIES = (0, 43)
GATE_STRIPS = (41, 42)

# NMOS row and channel
NMOS_TOP = 11.9
TRACK_Y = {"va": 13.2, "ng": 14.0, "nb": 14.8, "sb": 15.6, "s": 16.4, "pd": 17.2, "iref": 18.0}
RISER_X = {"va": 37.9, "ng": 38.5, "nb": 39.1}

# PMOS stacks. Gate rows 1 to 6 are L 16, row 7 is the L 1 drain-side device.
PMOS_BOTTOM = 19.5
END_SD = 0.45
NODE_SD = 0.6
GATE_L = [16.0] * 6 + [1.0]
PMOS_TOP = PMOS_BOTTOM + 2 * END_SD + sum(GATE_L) + 6 * NODE_SD
ROW_TOP = [PMOS_TOP - END_SD - sum(GATE_L[:k]) - k * NODE_SD for k in range(7)]
NODE_Y = [PMOS_TOP - END_SD / 2] + [top - GATE_L[k] - NODE_SD / 2 for k, top in enumerate(ROW_TOP[:6])]
NODE_Y.append(PMOS_BOTTOM + END_SD / 2)
VDD_TAP_Y = PMOS_TOP + 0.6
HEIGHT = VDD_TAP_Y + 0.6

# Columns, left to right. A is the diode composite, B the output composite,
# each split into two W 7 halves placed A B B A about one centre, so a
# gradient across the array moves both composites alike. The feedback pair
# F (m=2, W 3.5 each) and the narrow detector copy SD sit beside them and
# share the gate rows.
STRAP_X = 39.4
GAP = 1.2
F_W = 3.5
SD_W = 0.5
AB_W = 7.0
F_X = (41.5, 41.5 + F_W + GAP)
SD_X = F_X[1] + F_W + GAP
A_X = (SD_X + SD_W + GAP, SD_X + SD_W + 4 * GAP + 3 * AB_W)
B_X = (A_X[0] + AB_W + GAP, A_X[0] + 2 * (AB_W + GAP))
CONTACT_X = A_X[1] + AB_W + 0.785
BUS_X = (CONTACT_X - 0.235, CONTACT_X + 0.365)
POLY_RIGHT = CONTACT_X + 0.215
NWELL = (39.0, PMOS_BOTTOM - 0.2, POLY_RIGHT + 1.0)
XMIP = (42.0, 21.0)


def node(k):
    """Centre of the contact row below gate row k (1 to 7), 0 for the source."""
    return NODE_Y[k]


# RESISTOR ARRAY

def res_x(index):
    return RES_X + RES_PITCH * index


def res_strip(index, body):
    """One res_xhigh_po strip, w 0.35, with a 0.19 x 2.0 um licon slot, li,
    mcon and a met1 pad at each end, as Magic's generator draws them."""
    x = res_x(index)
    y0, y1 = RES_Y, RES_Y + body + 2 * RES_END
    rect("poly", x - RES_HALF, y0, x + RES_HALF, y1)
    rect("poly_res", x - RES_HALF, y0 + RES_END, x + RES_HALF, y1 - RES_END)
    rect("npc", x - 0.27, y0 - 0.095, x + 0.27, y1 + 0.095)
    for low, high, slot in ((y0, y0 + RES_END + 0.08, y0 + RES_END - 2.0),
                            (y1 - RES_END - 0.08, y1, y1 - RES_END)):
        rect("licon", x - 0.095, slot, x + 0.095, slot + 2.0)
        rect("li", x - RES_HALF, low, x + RES_HALF, high)
        cuts("mcon", x - 0.085, low + 0.09, x + 0.085, high - 0.1, 0.17, 0.36)
        rect("met1", x - 0.125, low + 0.025, x + 0.125, high - 0.03)
    return y0 + 1.08, y1 - 1.08


def bridge(index, y):
    """Li and met1 across the ends of strips index and index + 1 at y."""
    x0, x1 = res_x(index), res_x(index + 1)
    rect("li", x0 - RES_HALF, y - 1.08, x1 + RES_HALF, y + 1.08)
    rect("met1", x0 - 0.125, y - 1.055, x1 + 0.125, y + 1.05)


def resistor_array():
    ends = {}
    for index in range(44):
        ends[index] = res_strip(index, GATE_STRIP if index in GATE_STRIPS else SEGMENT_STRIP)
    right = res_x(43) + 0.635
    rect("urpm", RES_X - 0.635, RES_Y - 0.2, right, RES_Y + SEGMENT_STRIP + 2 * RES_END + 0.2)
    rect("psdm", RES_X - 0.635, RES_Y - 0.2, right, RES_Y + SEGMENT_STRIP + 2 * RES_END + 0.2)
    bottom = ends[0][0]

    # segments: strip 1 of the serpentine is index 40, va at its bottom
    for serial in range(1, 40):
        index = 41 - serial
        if serial % 2:
            bridge(index - 1, ends[index][1])
        else:
            bridge(index - 1, bottom)
            if serial % 4 == 0:
                label(f"r{serial // 4}", "met1", (res_x(index) + res_x(index - 1)) / 2, bottom)
    rect("met1", res_x(1) - 0.125, VSS_RAIL + 0.4, res_x(1) + 0.125, bottom)

    # gate resistor, joined at the top
    bridge(GATE_STRIPS[0], ends[GATE_STRIPS[0]][1])

    # dummies, both ends on vss
    for index in DUMMIES:
        x = res_x(index)
        rect("met1", x - 0.125, VSS_RAIL + 0.4, x + 0.125, ends[index][1])

    # ends out to the risers beside the array
    for net, index, y in (("va", 40, bottom + 0.6), ("ng", 41, bottom), ("nb", 42, bottom - 0.6)):
        via1(res_x(index), y)
        rect("met2", res_x(index) - 0.16, y - 0.16, RISER_X[net] + 0.16, y + 0.16)
        via1(RISER_X[net], y)
        wire1(RISER_X[net], y, TRACK_Y[net] + 0.2)
        via1(RISER_X[net], TRACK_Y[net])


# NMOS ROW
# Gate pads face the channel, so every gate reaches its track by a short
# stub. xmsl's gates are on vss, joined by a poly bar at the rail side.

def nmos_row():
    track = TRACK_Y
    head = NMOS_TOP + 0.415

    # xmn1, three fingers, drains between
    cols, heads, _ = nmos_strip(40.5, NMOS_TOP - 10.0, 10.0,
                           ["vss", ("va", 2.0), "nb", ("va", 2.0), "vss", ("va", 2.0), "nb"], +1)
    for x in heads:
        stub(x, head, track["va"])
    for x in (cols[1], cols[3]):
        stub(x, NMOS_TOP - 0.5, track["nb"])
    for x in (cols[0], cols[2]):
        wire1(x, VSS_RAIL + 0.4, NMOS_TOP - 0.1)

    # xmn2, the follower
    cols, heads, _ = nmos_strip(49.3, NMOS_TOP - 4.0, 4.0, ["pd", ("ng", 2.0), "va"], +1)
    stub(cols[0], NMOS_TOP - 0.5, track["pd"])
    stub(heads[0], head, track["ng"])
    stub(cols[1], NMOS_TOP - 0.5, track["va"])

    # xmsl, ten fingers held off
    nets = []
    for finger in range(10):
        nets += ["s" if finger % 2 == 0 else "vss", ("vss", 1.0)]
    nets.append("s")
    cols, _, _ = nmos_strip(53.2, NMOS_TOP - 10.0, 10.0, nets, -1, bar=True)
    for index, x in enumerate(cols):
        if index % 2 == 0:
            stub(x, NMOS_TOP - 0.5, track["s"])
        else:
            wire1(x, VSS_RAIL + 0.4, NMOS_TOP - 0.1)

    # xms, the start-up pull-down on pd
    cols, heads, _ = nmos_strip(69.2, NMOS_TOP - 1.0, 1.0, ["pd", ("sb", 10.0), "vss"], +1)
    stub(cols[0], NMOS_TOP - 0.5, track["pd"])
    stub(heads[0], head, track["sb"])
    wire1(cols[1], VSS_RAIL + 0.4, NMOS_TOP - 0.1)

    # xmin, the inverter's pull-down
    cols, heads, _ = nmos_strip(81.1, NMOS_TOP - 1.0, 1.0, ["sb", ("s", 4.0), "vss"], +1)
    stub(cols[0], NMOS_TOP - 0.5, track["sb"])
    stub(heads[0], head, track["s"])
    wire1(cols[1], VSS_RAIL + 0.4, NMOS_TOP - 0.1)


# PMOS STACKS

def gate_rows():
    """Poly rows across the columns, each contacted at its right end under
    the met1 pd bus. Rows 5 to 7 stop short of the columns that end above."""
    left = {1: F_X[0], 2: F_X[0], 3: F_X[0], 4: F_X[0], 5: SD_X, 6: A_X[0], 7: A_X[0]}
    for row, gate_length in enumerate(GATE_L, start=1):
        y1 = ROW_TOP[row - 1]
        y0 = y1 - gate_length
        rect("poly", left[row] - 0.2, y0, POLY_RIGHT, y1)
        cuts("licon", CONTACT_X - 0.085, y0 + 0.1, CONTACT_X + 0.085, y1 - 0.1, 0.17, 0.5)
        cuts("mcon", CONTACT_X - 0.085, y0 + 0.1, CONTACT_X + 0.085, y1 - 0.1, 0.17, 0.5)
    rect("npc", CONTACT_X - 0.185, PMOS_BOTTOM + END_SD, CONTACT_X + 0.185, PMOS_TOP - END_SD)
    rect("li", CONTACT_X - 0.165, PMOS_BOTTOM + END_SD, CONTACT_X + 0.165, PMOS_TOP - END_SD)
    rect("met1", BUS_X[0], TRACK_Y["pd"] - 0.2, BUS_X[1], PMOS_TOP - END_SD)
    via1((BUS_X[0] + BUS_X[1]) / 2, TRACK_Y["pd"])

    # feedback's L 1 device: its own poly below pf4, run into row 5
    y1 = ROW_TOP[4]
    rect("poly", F_X[0] - 0.2, y1 - 1.0, SD_X, y1)


def pmos_stacks():
    track = TRACK_Y
    nwell_x0, nwell_y0, nwell_x1 = NWELL
    rect("nwell", nwell_x0, nwell_y0, nwell_x1, HEIGHT)
    gate_rows()

    # diode and output composites, A B B A
    for x in A_X + B_X:
        column(x, AB_W, PMOS_BOTTOM)
    for k in range(1, 7):
        y = node(k)
        for x in A_X:
            for offset in (1.5, 3.5, 5.5):
                via1(x + offset, y)
        rect("met2", A_X[0] + 1.34, y - 0.16, A_X[1] + 5.66, y + 0.16)
        label(f"pd{k}", "met2", (A_X[0] + A_X[1] + AB_W) / 2, y)
        rect("met1", B_X[0] + 0.06, y - 0.145, B_X[1] + AB_W - 0.06, y + 0.145)
        label(f"po{k}", "met1", (B_X[0] + B_X[1] + AB_W) / 2, y)
    y = node(7)
    rect("met1", A_X[1] + 0.06, y - 0.145, BUS_X[1], y + 0.145)
    stub(A_X[0] + 3.5, y, track["pd"])
    rect("met1", B_X[0] + 0.06, y - 0.145, B_X[1] + AB_W - 0.06, y + 0.145)
    stub(B_X[0] + 3.5, y, track["iref"])
    stub(B_X[1] + 3.5, y, track["iref"])

    # sources up to the vdd rail
    for x, width in ((F_X[0], F_W), (F_X[1], F_W), (SD_X, SD_W), (A_X[0], AB_W), (B_X[0], AB_W),
                     (B_X[1], AB_W), (A_X[1], AB_W)):
        rect("met1", x + 0.06, node(0) - 0.145, x + width - 0.06, VDD_TAP_Y + 0.2)

    # feedback pair, halves joined at every node
    f_bottom = ROW_TOP[4] - 1.0 - END_SD
    for x in F_X:
        column(x, F_W, f_bottom)
    for k in range(1, 5):
        rect("met1", F_X[0] + 0.06, node(k) - 0.145, F_X[1] + F_W - 0.06, node(k) + 0.145)
        label(f"pf{k}", "met1", (F_X[0] + F_X[1] + F_W) / 2, node(k))
    y = f_bottom + END_SD / 2
    rect("met1", F_X[0] + 0.06, y - 0.145, F_X[1] + F_W - 0.06, y + 0.145)
    stub(F_X[1] + 1.3, y, track["nb"])

    # start-up detector, a narrow copy of the diode through row 5
    sd_bottom = ROW_TOP[4] - GATE_L[4] - END_SD
    column(SD_X, SD_W, sd_bottom)
    for k in range(1, 5):
        label(f"sd{k}", "met1", SD_X + SD_W / 2, node(k))
    y = sd_bottom + END_SD / 2
    stub(SD_X + SD_W / 2, y, track["s"])

    # xmip, the inverter's pull-up, below the feedback pair
    x0, y0 = XMIP
    y1 = y0 + 2 * END_SD + 4.0
    rect("diff", x0, y0, x0 + 1.0, y1)
    rect("psdm", x0 - 0.125, y0 - 0.125, x0 + 1.125, y1 + 0.125)
    contact_row(x0, x0 + 1.0, y1 - END_SD / 2)
    contact_row(x0, x0 + 1.0, y0 + END_SD / 2)
    rect("poly", x0 - 0.2, y0 + END_SD, x0 + 2.2, y1 - END_SD)
    poly_contact(x0 + 1.9, (y0 + y1) / 2)
    stub(x0 + 1.9, (y0 + y1) / 2, track["s"])
    stub(x0 + 0.5, y0 + END_SD / 2, track["sb"])
    rect("met1", STRAP_X, y1 - END_SD / 2 - 0.145, x0 + 0.94, y1 - END_SD / 2 + 0.145)

    # nwell ties: a tap down the left side and one under the vdd rail
    tap_rail(STRAP_X + 0.2, POLY_RIGHT, VDD_TAP_Y, "n")
    rect("tap", STRAP_X + 0.2, PMOS_BOTTOM + 0.5, STRAP_X + 0.6, VDD_TAP_Y + 0.4)
    rect("nsdm", STRAP_X + 0.075, PMOS_BOTTOM + 0.375, STRAP_X + 0.725, VDD_TAP_Y + 0.525)
    cuts("licon", STRAP_X + 0.315, PMOS_BOTTOM + 0.6, STRAP_X + 0.485, VDD_TAP_Y, 0.17, 0.5)
    cuts("mcon", STRAP_X + 0.315, PMOS_BOTTOM + 0.6, STRAP_X + 0.485, VDD_TAP_Y, 0.17, 0.5)
    rect("li", STRAP_X + 0.235, PMOS_BOTTOM + 0.5, STRAP_X + 0.565, VDD_TAP_Y + 0.4)
    rect("met1", STRAP_X, PMOS_BOTTOM + 0.5, STRAP_X + 0.8, VDD_TAP_Y + 0.2)

    # Every p-diffusion must lie within 15 um of an n-tap, so each gap between
    # columns holds a tap at every node row, tied up to the vdd tap row on li.
    gaps = [(F_X[0] + F_W, F_X[1], 4), (F_X[1] + F_W, SD_X, 4), (SD_X + SD_W, A_X[0], 6),
            (A_X[0] + AB_W, B_X[0], 6), (B_X[0] + AB_W, B_X[1], 6), (B_X[1] + AB_W, A_X[1], 6)]
    for left, right, last in gaps:
        centre = (left + right) / 2
        for k in range(1, last + 1):
            y = node(k)
            rect("tap", left + 0.37, y - 0.205, right - 0.37, y + 0.205)
            rect("nsdm", left + 0.245, y - 0.33, right - 0.245, y + 0.33)
            square("licon", centre, y, 0.085)
        rect("li", centre - 0.15, node(last) - 0.3, centre + 0.15, VDD_TAP_Y + 0.3)


# CAPACITORS
# xcs over the lower rows of the A B B A columns and xcc above it, both
# centred on the array so that the plates cover A and B alike. Each top plate
# leaves on met4 to the left and drops on met3 to its channel track. xcc's
# bottom plate reaches the vss rail through xcs's.

def capacitors():
    x0 = (A_X[0] + A_X[1] + AB_W) / 2 - 12.5
    mim(x0, 22.0, 25.0, 25.0)
    plate_drop(x0 + 0.5, 33.0, 50.25, TRACK_Y["s"])
    mim(x0 + 5.0, 51.0, 15.0, 15.0)
    plate_drop(x0 + 5.5, 56.0, 52.0, TRACK_Y["nb"])
    rect("met3", x0 + 16.0, 47.0, x0 + 18.0, 51.0)
    plate_to_vss(x0 + 23.0, x0 + 24.0, 21.7)


def build():
    # SUPPLY RAILS
    tap_rail(VSS_RAIL + 0.4, WIDTH - 0.4, VSS_RAIL + 0.2, "p")
    rect("met1", 0.0, VSS_RAIL, WIDTH, VSS_RAIL + 0.8)
    rect("met1", 0.0, VDD_TAP_Y - 0.2, WIDTH, HEIGHT)
    label("vss", "met1", 1.0, VSS_RAIL + 0.4, port=True)
    label("vdd", "met1", 1.0, VDD_TAP_Y + 0.2, port=True)

    resistor_array()
    nmos_row()
    pmos_stacks()
    capacitors()

    # CHANNEL
    spans = {"va": (RISER_X["va"], 52.1), "ng": (RISER_X["ng"], 50.9),
             "nb": (RISER_X["nb"], 52.2), "sb": (42.3, 81.5), "s": (43.7, 83.75),
             "pd": (49.3, BUS_X[1]), "iref": (B_X[0] + 3.3, WIDTH)}
    for net, (x0, x1) in spans.items():
        y = TRACK_Y[net]
        rect("met2", x0 - 0.16, y - 0.2, x1 + 0.16 if x1 < WIDTH else WIDTH, y + 0.2)
        if net != "iref":
            label(net, "met2", x0 + 1.0, y)
    label("iref", "met2", WIDTH - 0.4, TRACK_Y["iref"], port=True)


if __name__ == "__main__":
    build()
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ft_iref.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    write(target)
