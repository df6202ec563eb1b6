import klayout.db as db

# GDS layer and purpose numbers of the kit (sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "urpm": (79, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """The top cell that every shape below goes into."""
    global top
    top = layout.create_cell(name)
    return top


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


# VIAS, each with landing pads on both metals

def via1(x, y):
    square("via", x, y, 0.075)
    square("met1", x, y, 0.16)
    square("met2", x, y, 0.16)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.185)
    square("met3", x, y, 0.25)


def via3(x, y):
    square("via3", x, y, 0.1)
    square("met3", x, y, 0.25)
    square("met4", x, y, 0.25)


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


def stub(x, y_from, track_y):
    """Met1 from a column or pad down or up to a met2 track, with its via."""
    wire1(x, min(y_from, track_y - 0.2), max(y_from, track_y + 0.2))
    via1(x, track_y)


# TRANSISTOR STRIPS
# A strip is one diffusion with its gates across it, written left to right as
# source/drain nets and (gate net, L) pairs. Gate pads sit on one side, 0.2 um
# off the diffusion so that no widened poly touches it.

def strip(x, y, width, parts, kind, head_side, sd=0.45, heads=None, bar=False):
    implant = "psdm" if kind == "p" else "nsdm"
    length = sum(sd if isinstance(part, str) else part[1] for part in parts)
    rect("diff", x, y, x + length, y + width)
    rect(implant, x - 0.125, y - 0.125, x + length + 0.125, y + width + 0.125)

    edge = y + width if head_side > 0 else y
    pad_near = edge + 0.2 * head_side
    pad_far = edge + 0.63 * head_side
    contact_y = edge + 0.415 * head_side
    far_end = y - 0.2 if head_side > 0 else y + width + 0.2

    columns, gates = [], []
    cursor = x
    for part in parts:
        if isinstance(part, str):
            centre = cursor + sd / 2
            columns.append(centre)
            contact_column(centre, y, y + width)
            cursor += sd
        else:
            gates.append((cursor, cursor + part[1]))
            rect("poly", cursor, far_end, cursor + part[1], pad_far)
            cursor += part[1]

    if bar:
        rect("poly", gates[0][0] - 0.085, pad_near, gates[-1][1] + 0.085, pad_far)
        poly_contact(columns[len(columns) // 2], contact_y)
    else:
        for index, (low, high) in enumerate(gates):
            centre = (heads or {}).get(index, (low + high) / 2)
            if high - low < 0.47:
                rect("poly", centre - 0.235, pad_near, centre + 0.235, pad_far)
            poly_contact(centre, contact_y)
    return columns, gates, contact_y


# TAPS

def tap_rail(x0, x1, y, kind, rail=True):
    """Tap strip 0.4 um tall at y, li over it, and a met1 rail when asked."""
    implant = "nsdm" if kind == "n" else "psdm"
    rect("tap", x0, y, x1, y + 0.4)
    rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.525)
    cuts("licon", x0 + 0.12, y + 0.115, x1 - 0.12, y + 0.285, 0.17, 0.5)
    rect("li", x0 - 0.2, y + 0.035, x1 + 0.2, y + 0.365)
    if rail:
        cuts("mcon", x0 + 0.12, y + 0.115, x1 - 0.12, y + 0.285, 0.17, 0.5)
        rect("met1", x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.6)


# MIM CAPACITOR
# Bottom plate on met3 (vss), top plate capm. Magic counts met4 over capm as
# coupling to the met3 plate below, so the top plate is reached by a short
# column of three via3 at one edge instead of a met4 sheet.

def mim(x0, y0, width, length):
    rect("capm", x0, y0, x0 + width, y0 + length)
    rect("met3", x0 - 0.3, y0 - 0.3, x0 + width + 0.3, y0 + length + 0.3)


def mim_contact(x, y):
    for step in range(3):
        square("via3", x, y + 0.6 * step, 0.1)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 1.45)


def plate_to_vss(x0, x1, y_plate):
    """Met3 tongue from a bottom plate down to the vss rail."""
    rect("met3", x0, 0.0, x1, y_plate)
    rect("met2", x0, 0.05, x1, 0.75)
    square("via", x0 + 0.25, 0.4, 0.075)
    square("via2", x1 - 0.25, 0.4, 0.1)


def write(path):
    layout.write(path)
