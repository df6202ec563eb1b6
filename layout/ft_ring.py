import os
import sys

from drawing import contact_column, cuts, label, mim, mim_contact, plate_to_vss, rect, square, start, strip, stub, tap_rail, via1, via2, wire1, write

# SIZES
# The 32.768 kHz variant keeps the floor plan and scales what sets the period: C_N and C_Q, the trip
# device's W and L together, and the reset NMOS on n, whose channel charge is a larger share of C_N.
VARIANTS = {
    "8k": {"cell": "ft_ring", "trip_w": 10.0, "trip_l": 4.0, "thyristor_w": 2.0, "reset_l": 4.0,
           "q_cap": 16.0, "n_cap_w": 18.9, "n_cap_l": 18.06, "n_cap_l_first": 17.295},
    "32k": {"cell": "ft_ring_32k", "trip_w": 5.0, "trip_l": 2.0, "thyristor_w": 2.0, "reset_l": 2.0,
            "q_cap": 7.05, "n_cap_w": 8.4, "n_cap_l": 7.87, "n_cap_l_first": 7.527},
}
VARIANT = VARIANTS[sys.argv[2] if len(sys.argv) > 2 else "8k"]

start(VARIANT["cell"])


# FLOOR PLAN
# Stage row from y 0 (vss rail) to the vdd rail, mirror array above it. The
# stage row's channel holds the met2 bus q0 q1 q2 qb0 qb1 qb2 through every
# stage and each stage's own short n segment. Each q floats while its stage
# charges, so vss shields separate the q tracks from every other signal.

VSS_RAIL = 0.0
NMOS_TOP = 12.0
BUS_Y = {"q0": 13.4, "q1": 15.0, "q2": 16.6, "qb0": 19.8, "qb1": 20.6, "qb2": 21.4}
SHIELD_Y = (14.2, 15.8, 17.4, 19.0)
N_Y = 18.2
PMOS_Y = 23.0
STRAP_Y = PMOS_Y + 9.05
IIN_Y = STRAP_Y + 0.75
VDD_TAP_Y = STRAP_Y + 1.55
CAP_TOP = STRAP_Y - 1.65

ARRAY_X = 6.0
ROW_B_Y = VDD_TAP_Y + 1.4
ROW_T_Y = ROW_B_Y + 22.4
UNIT_W = 20.0
UNIT_L = 16.5
ARRAY_SD = 0.6
TRACK_OFFSET = {"md": 4.0, "ml0": 8.0, "ml1": 12.0, "ml2": 16.0}
MIDDLE_TAP_Y = ROW_B_Y + 21.0
TOP_TAP_Y = ROW_T_Y + 20.6

LEFT_EDGE = 2.0
RIGHT_EDGE = ARRAY_X + 10 * UNIT_L + 11 * ARRAY_SD + 4.6

DIODE_X = 22.0
STAGE_X = (28.0, 72.0, 116.0)
N_CAP_LENGTH = VARIANT["n_cap_l"]
N_CAP_LENGTH_FIRST = VARIANT["n_cap_l_first"]    # 4 % short, so the ring leaves the symmetric mode
BUS_X = (26.5, 160.5)

# Unit order, dummies at both ends. D is the diode, A B C are legs 0 1 2.
# Upper row:  dummy A B D C dummy
# Lower row:  dummy C D B A dummy   (the upper row turned by 180 degrees)
UPPER = ["ml0", "ml1", "md", "ml2"]
LOWER = UPPER[::-1]


def cascode(x0, outer, centre, centre_up):
    """Two W 8 L 0.3 halves sharing the centre drain, gates joined by a poly bar
    on top. The outer sources meet on a met1 strap with a landing for a met3
    drop at its left; the gate goes up on met2 to the iin track."""
    parts = [outer, ("iin", 0.3), centre, ("iin", 0.3), outer]
    columns, gates, contact_y = strip(x0, PMOS_Y, 8.0, parts, "p", +1, bar=True)
    top_of_column = PMOS_Y + 8.0 - 0.075
    for x in (columns[0], columns[2]):
        wire1(x, top_of_column, STRAP_Y + 0.15)
    rect("met1", x0 - 1.4, STRAP_Y - 0.15, columns[2] + 0.145, STRAP_Y + 0.15)
    rect("met2", x0 - 1.4, STRAP_Y - 0.25, x0 - 0.5, STRAP_Y + 0.25)
    square("via", x0 - 0.75, STRAP_Y, 0.075)
    square("via2", x0 - 1.15, STRAP_Y, 0.1)
    square("met3", x0 - 1.15, STRAP_Y, 0.25)
    square("via", columns[1], contact_y, 0.075)
    rect("met2", columns[1] - 0.2, contact_y - 0.2, columns[1] + 0.2, IIN_Y + 0.2)
    if centre_up:
        wire1(columns[1], top_of_column, contact_y)
    return columns, x0 - 1.15


def stage(k, x0, n_cap_length):
    q, qb = f"q{k}", f"qb{k}"
    q_prev, qb_prev = f"q{(k + 2) % 3}", f"qb{(k + 2) % 3}"
    n, sn, sp, ml = f"n{k}", f"sn{k}", f"sp{k}", f"ml{k}"

    def track(net):
        return N_Y if net == n else BUS_Y[net]

    # NMOS, tops aligned under the channel
    head = NMOS_TOP + 0.415
    trip_w, trip_l = VARIANT["trip_w"], VARIANT["trip_l"]
    cols, _, _ = strip(x0 + 5.0 - trip_l, NMOS_TOP - trip_w, trip_w, [q, (n, trip_l), sn], "n", +1,
                       heads={0: x0 + 5.0})
    stub(cols[0], NMOS_TOP - 0.2, track(q))
    stub(x0 + 5.0, head, track(n))
    mnt_sn = cols[1]
    cols, _, _ = strip(x0 + 7.0, NMOS_TOP - 4.0, 4.0, [sn, (q_prev, 0.5), "vss"], "n", +1)
    stub(cols[0] + 0.475, head, track(q_prev))
    wire1(cols[1], VSS_RAIL + 0.4, NMOS_TOP - 0.1)
    rect("met1", mnt_sn - 0.145, 8.45, cols[0] + 0.145, 8.75)
    label(sn, "met1", (mnt_sn + cols[0]) / 2, 8.6)
    reset_l = VARIANT["reset_l"]
    shift = 4.0 - reset_l
    reset_head = x0 + 10.95 + min(1.55, reset_l / 2)
    cols, _, _ = strip(x0 + 10.5, NMOS_TOP - 0.42, 0.42, [n, (qb_prev, reset_l), "vss", (q, 2.0), qb],
                       "n", +1, heads={0: reset_head, 1: x0 + 16.4 - shift})
    stub(cols[0], NMOS_TOP - 0.1, track(n))
    stub(reset_head, head, track(qb_prev))
    wire1(cols[1], VSS_RAIL + 0.4, NMOS_TOP - 0.1)
    stub(x0 + 16.4 - shift, head, track(q))
    stub(cols[2], NMOS_TOP - 0.1, track(qb))

    # PMOS, bottoms aligned over the channel
    head = PMOS_Y - 0.415
    cols, _, _ = strip(x0 + 1.9, PMOS_Y, VARIANT["thyristor_w"], [n, (q, 0.5), sp, (qb_prev, 0.5), "vdd"], "p", -1)
    stub(cols[0], PMOS_Y + 0.1, track(n))
    stub(x0 + 2.6, head, track(q))
    stub(x0 + 3.55, head, track(qb_prev))
    wire1(cols[2], PMOS_Y + 1.9, VDD_TAP_Y)
    label(sp, "met1", cols[1], PMOS_Y + 1.0)
    cols, _, _ = strip(x0 + 5.5, PMOS_Y, 0.42, [q, (q_prev, 1.0), "vdd", (q, 2.0), qb], "p", -1)
    stub(cols[0], PMOS_Y + 0.1, track(q))
    stub(x0 + 6.45, head, track(q_prev))
    wire1(cols[1], PMOS_Y + 0.3, VDD_TAP_Y)
    stub(x0 + 8.4, head, track(q))
    stub(cols[2], PMOS_Y + 0.1, track(qb))

    # cascode pair beside the stage, ml comes down from the array
    cols, drop_x = cascode(x0 + 19.0, ml, n, centre_up=False)
    stub(cols[1], PMOS_Y + 0.1, track(n))

    # n segment
    rect("met2", x0 + 1.7, N_Y - 0.2, x0 + 20.4, N_Y + 0.2)
    label(n, "met2", x0 + 11.0, N_Y)

    # capacitors, q on the left over the devices, n on the right
    # A smaller capacitor keeps its plate contact's corner: q's the right end of its bottom edge,
    # n's the left end, lowered to the n track when the top edge would leave the three via3 outside.
    q_cap = VARIANT["q_cap"]
    q_x = x0 + 17.0 - q_cap
    mim(q_x, CAP_TOP - 17.4, q_cap, q_cap)
    plate_to_vss(q_x - 0.3, q_x + 0.7, CAP_TOP - 17.7)
    n_cap_w = VARIANT["n_cap_w"]
    n_y = CAP_TOP - n_cap_length if CAP_TOP - n_cap_length < N_Y else N_Y - 5.6
    mim(x0 + 23.0, n_y, n_cap_w, n_cap_length)
    plate_to_vss(x0 + 21.6 + n_cap_w, x0 + 22.6 + n_cap_w, n_y - 0.3)

    # top plates to their nets through a corridor between the capacitors
    for net, x_pad, x_plate in ((n, x0 + 18.75, x0 + 23.5), (q, x0 + 21.25, x0 + 16.5)):
        y = track(net)
        rect("met3", x_pad - 0.25, y - 0.25, x_pad + 0.25, y + 0.65)
        square("via2", x_pad, y, 0.1)
        square("met2", x_pad, y, 0.185)
        square("via3", x_pad, y + 0.4, 0.1)
        rect("met4", min(x_pad - 0.25, x_plate), y + 0.15, max(x_pad + 0.25, x_plate), y + 0.65)
        mim_contact(x_plate, y + 0.4)
    return drop_x


def array_row(y0, order, heads_up):
    """One row of ten 16.5 um gates on one diffusion: dummy, four two-finger
    units with their drains in the middle, dummy. Sources are shared."""
    nets = ["vdd", "vdd"]
    for unit in order:
        nets += [unit, "vdd"]
    nets.append("vdd")
    gates = ["vdd"] + ["iin"] * 8 + ["vdd"]
    parts = []
    for index, net in enumerate(nets):
        parts.append(net)
        if index < len(gates):
            parts.append((gates[index], UNIT_L))
    side = +1 if heads_up else -1
    columns, spans, contact_y = [], [], None

    length = 10 * UNIT_L + 11 * ARRAY_SD
    rect("diff", ARRAY_X, y0, ARRAY_X + length, y0 + UNIT_W)
    rect("psdm", ARRAY_X - 0.125, y0 - 0.125, ARRAY_X + length + 0.125, y0 + UNIT_W + 0.125)
    edge = y0 + UNIT_W if heads_up else y0
    contact_y = edge + 0.415 * side
    far_end = y0 - 0.2 if heads_up else y0 + UNIT_W + 0.2
    cursor = ARRAY_X
    for part in parts:
        if isinstance(part, str):
            centre = cursor + ARRAY_SD / 2
            contact_column(centre, y0, y0 + UNIT_W)
            columns.append((centre, part))
            cursor += ARRAY_SD
        else:
            low, high = cursor, cursor + UNIT_L
            rect("poly", low, far_end, high, edge + 0.63 * side)
            cuts("licon", low + 0.2, contact_y - 0.085, high - 0.2, contact_y + 0.085, 0.17, 0.5)
            rect("npc", low + 0.1, contact_y - 0.185, high - 0.1, contact_y + 0.185)
            rect("li", low + 0.12, contact_y - 0.165, high - 0.12, contact_y + 0.165)
            if part[0] == "iin":
                cuts("mcon", low + 0.2, contact_y - 0.085, high - 0.2, contact_y + 0.085, 0.17, 0.5)
            else:
                rect("li", low + 1.0, contact_y, low + 1.5, MIDDLE_TAP_Y + 0.2)
            spans.append((low, high))
            cursor = high

    outer_rail = ROW_B_Y - 1.2 if heads_up else TOP_TAP_Y + 0.2
    for centre, net in columns:
        if net == "vdd":
            wire1(centre, min(outer_rail, y0 + 1), max(outer_rail, y0 + UNIT_W - 1))
        else:
            via1(centre, y0 + TRACK_OFFSET[net])
    for net, offset in TRACK_OFFSET.items():
        rect("met2", ARRAY_X, y0 + offset - 0.25, ARRAY_X + length, y0 + offset + 0.25)
        label(net, "met2", ARRAY_X + 2.0, y0 + offset)


def build():
    length = 10 * UNIT_L + 11 * ARRAY_SD

    # SUPPLY RAILS AND TAPS
    tap_rail(LEFT_EDGE + 0.2, RIGHT_EDGE - 0.2, VSS_RAIL + 0.2, "p")
    tap_rail(LEFT_EDGE + 0.2, RIGHT_EDGE - 0.2, VDD_TAP_Y, "n")
    tap_rail(LEFT_EDGE + 0.2, RIGHT_EDGE - 0.2, MIDDLE_TAP_Y, "n", rail=False)
    tap_rail(LEFT_EDGE + 0.2, RIGHT_EDGE - 0.2, TOP_TAP_Y, "n")
    for x in (LEFT_EDGE, RIGHT_EDGE - 1.0):
        rect("met1", x, VDD_TAP_Y - 0.2, x + 1.0, TOP_TAP_Y + 0.6)
        cuts("mcon", x + 0.1, MIDDLE_TAP_Y + 0.115, x + 0.9, MIDDLE_TAP_Y + 0.285, 0.17, 0.4)
    rect("nwell", LEFT_EDGE - 0.5, PMOS_Y - 1.0, RIGHT_EDGE + 0.5, TOP_TAP_Y + 0.8)
    label("vss", "met1", LEFT_EDGE + 1.0, VSS_RAIL + 0.4, port=True)
    label("vdd", "met1", LEFT_EDGE + 1.0, TOP_TAP_Y + 0.2, port=True)

    # MIRROR ARRAY
    array_row(ROW_B_Y, LOWER, heads_up=True)
    array_row(ROW_T_Y, UPPER, heads_up=False)
    rect("met1", ARRAY_X, ROW_B_Y + UNIT_W + 0.27, ARRAY_X + length, ROW_T_Y - 0.27)
    label("iin", "met1", ARRAY_X + length / 2, MIDDLE_TAP_Y + 0.2, port=True)

    # STAGES AND CASCODES
    drops = {}
    for k, x0 in enumerate(STAGE_X):
        drops[f"ml{k}"] = stage(k, x0, N_CAP_LENGTH_FIRST if k == 0 else N_CAP_LENGTH)
    _, drops["md"] = cascode(DIODE_X, "md", "iin", centre_up=True)
    for net, y in BUS_Y.items():
        rect("met2", BUS_X[0], y - 0.2, BUS_X[1], y + 0.2)
        label(net, "met2", BUS_X[0] + 0.5, y, port=(net == "q0"))
    rect("met2", 15.3, IIN_Y - 0.2, BUS_X[1], IIN_Y + 0.2)
    for y in SHIELD_Y:
        rect("met2", BUS_X[0] - 1.2, y - 0.2, BUS_X[1], y + 0.2)
    rect("met2", BUS_X[0] - 1.2, VSS_RAIL + 0.05, BUS_X[0] - 0.7, SHIELD_Y[-1] + 0.2)
    square("via", BUS_X[0] - 0.95, VSS_RAIL + 0.4, 0.075)

    # DROPS FROM THE ARRAY
    # md and each ml leave both rows' tracks on one met3 line that ends on the
    # cascode's strap. iin leaves the gate bus the same way for the iin track.
    for net, x in drops.items():
        top_y = ROW_T_Y + TRACK_OFFSET[net]
        rect("met3", x - 0.25, STRAP_Y - 0.25, x + 0.25, top_y + 0.25)
        via2(x, ROW_B_Y + TRACK_OFFSET[net])
        via2(x, top_y)
    iin_x = 15.75
    rect("met2", iin_x - 0.45, MIDDLE_TAP_Y - 0.05, iin_x + 0.45, MIDDLE_TAP_Y + 0.45)
    square("via", iin_x - 0.2, MIDDLE_TAP_Y + 0.2, 0.075)
    square("via2", iin_x + 0.2, MIDDLE_TAP_Y + 0.2, 0.1)
    rect("met3", iin_x - 0.05, IIN_Y - 0.25, iin_x + 0.45, MIDDLE_TAP_Y + 0.45)
    via2(iin_x + 0.2, IIN_Y)


if __name__ == "__main__":
    build()
    target = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{VARIANT['cell']}.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    write(target)
