import os

import klayout.db as db

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
LABEL_TYPE = 5
PIN_TYPE = 16

GRID = 5
RAIL = 2000  # met1 supply rails along a block's top and bottom

# RULES (nm)
LICON = 170
LICON_SPACE = 170
LICON_TO_GATE = 60
POLY_ENCLOSE_LICON = 50
POLY_END_LICON = 80
POLY_SPACE = 210
POLY_BEYOND_DIFF = 130
# The kit's generator leaves 0.29 um of diff beyond the last gate, room for a full contact column.
DIFF_BEYOND_POLY = 290
DIFF_ENCLOSE_LICON = 60
NPC_ENCLOSE_LICON = 100
LI_WIDTH = 170
LI_SPACE = 170
LI_END_LICON = 80
MCON = 170
MCON_SPACE = 190
IMPLANT_ENCLOSE = 125
NWELL_ENCLOSE = 180
LVTN_ENCLOSE = 180
TAP_WIDTH = 290
TAP_END_LICON = 120
PTAP_TO_NWELL = 130
NWELL_BEYOND_DNWELL = 400
DNWELL_BEYOND_NWELL = 1030

# Cut size and spacing, then the lower and the upper metal's enclosure: on all sides, on two ends.
CUTS = {
    "mcon": (170, 190, (0, 80), (30, 60)),
    "via": (150, 170, (55, 85), (55, 85)),
    "via2": (200, 200, (40, 85), (65, 65)),
    "via3": (200, 200, (60, 90), (65, 65)),
}
STACK = ["li1", "met1", "met2", "met3", "met4"]
STACK_CUTS = ["mcon", "via", "via2", "via3"]
MIN_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

RES_HEAD = 2080
RES_SLOT = 190
RES_SLOT_LENGTH = 2000
# Slots 0.52 um apart as the kit writes them; licon.2c wants 0.51 in the KLayout deck.
RES_SLOT_SPACE = 520
RES_SLOT_BORDER = 80
RES_LI_INTO_BODY = 80
RES_RPM_ENCLOSE = 200
RES_RPM_WIDTH = 1270
RES_PSDM_ENCLOSE = 110
RES_NPC_ENCLOSE = 95
# Segment to segment, over poly.9 (0.48 um) and licon.2d (0.51 um slot to slot at w = 0.35).
RES_SPACE = 600

MIM_MET3_ENCLOSE = 200
MIM_VIA_INSET = 400
MIM_MET4_INSET = 195
MIM_CONTACT_GAP = 1300
MIM_CONTACT_MET4 = 140
MIM_CONTACT_MET3 = 160

# Implant, nwell, lvtn, and the poly contact's space to the diff (licon.14; p+ adds psdm.5a).
DEVICES = {
    "nfet_01v8": ("nsdm", False, False, 190),
    "nfet_01v8_lvt": ("nsdm", False, True, 190),
    "pfet_01v8": ("psdm", True, False, 235),
    "pfet_01v8_lvt": ("psdm", True, True, 235),
}


# BASICS
def nm(value_um):
    """Micrometres to nanometres, refusing any value off the 5 nm grid."""
    value = round(value_um * 1000)
    if value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


def snap(value):
    return value // GRID * GRID


def up(value, step=GRID):
    return -(-value // step) * step


def rect(cell, layer, x1, y1, x2, y2):
    for value in (x1, y1, x2, y2):
        if value % GRID:
            raise ValueError(f"{layer} edge at {value} nm is off the {GRID} nm grid")
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def fill(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def cut_count(length, size, space):
    return max(1, (length + space) // (size + space))


def cut_row(count, size, space, start, length):
    """Lower edges of count cuts, centred in the span from start over length, on the grid."""
    used = count * size + (count - 1) * space
    first = start + snap((length - used) // 2)
    return [first + i * (size + space) for i in range(count)]


def cut_array(cell, layer, box, size, space):
    """Fills box with square cuts; returns their bounding box."""
    xs = cut_row(cut_count(box.width(), size, space), size, space, box.left, box.width())
    ys = cut_row(cut_count(box.height(), size, space), size, space, box.bottom, box.height())
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def min_area(box, layer):
    """Lengthens a pad along its longer side until it meets the layer's minimum area."""
    need = MIN_AREA[layer]
    if box.width() * box.height() >= need:
        return box
    if box.height() >= box.width():
        return grow(box, 0, up(up(up(need, box.width()) // box.width() - box.height(), 2) // 2))
    return grow(box, up(up(up(need, box.height()) // box.height() - box.width(), 2) // 2), 0)


def pin(cell, layer, box, text):
    """Pin shape and label on a metal, the text at the box's centre."""
    layout = cell.layout()
    number = LABELS[layer]
    cell.shapes(layout.layer(number, PIN_TYPE)).insert(box)
    centre = box.center()
    text = db.Text(text, db.Trans(snap(centre.x), snap(centre.y)))
    cell.shapes(layout.layer(number, LABEL_TYPE)).insert(text)


# VIAS
def via_stack(cell, x, y, bottom="met1", top="met2", columns=1, rows=1):
    """Cuts from bottom to top metal centred at (x, y), a pad on each metal; returns the pads."""
    low, high = STACK.index(bottom), STACK.index(top)
    needs = {name: [0, 0] for name in STACK[low:high + 1]}
    for level in range(low, high):
        size, space, below, above = CUTS[STACK_CUTS[level]]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for name, (side, end) in ((STACK[level], below), (STACK[level + 1], above)):
            needs[name][0] = max(needs[name][0], width + 2 * side)
            needs[name][1] = max(needs[name][1], height + 2 * end)
        for i in range(columns):
            for j in range(rows):
                cx = x - width // 2 + i * (size + space)
                cy = y - height // 2 + j * (size + space)
                rect(cell, STACK_CUTS[level], cx, cy, cx + size, cy + size)
    pads = {}
    for name, (width, height) in needs.items():
        half_width, half_height = up(width, 2 * GRID) // 2, up(height, 2 * GRID) // 2
        pad = db.Box(x - half_width, y - half_height, x + half_width, y + half_height)
        pads[name] = fill(cell, name, min_area(pad, name))
    return pads


# WIRES
def horizontal(cell, layer, x1, x2, y, width, square=False):
    """A wire centred on y from x1 to x2; square ends run half the width past both."""
    extension = width // 2 if square else 0
    return rect(cell, layer, min(x1, x2) - extension, y - width // 2,
                max(x1, x2) + extension, y + width // 2)


def vertical(cell, layer, x, y1, y2, width, square=False):
    extension = width // 2 if square else 0
    return rect(cell, layer, x - width // 2, min(y1, y2) - extension,
                x + width // 2, max(y1, y2) + extension)


def block_cell(layout, name, width, height):
    """A block's cell with its vss rail along the bottom and vdd rail along the top."""
    cell = layout.create_cell(name)
    pin(cell, "met1", rect(cell, "met1", 0, 0, width, RAIL), "vss")
    pin(cell, "met1", rect(cell, "met1", 0, height - RAIL, width, height), "vdd")
    return cell


# MOS ROW
def mos_row(cell, x, y, device, w, l, gates, columns, sides):
    """One diff strip of len(gates) fingers, W = w and L = l in um, its lower left corner at (x, y).

    gates names each finger's gate net, columns each of the len(gates) + 1 source and drain
    columns' nets, and sides each gate net's side, "top" or "bottom", where its poly heads are
    contacted and joined by one li1 strap. An end finger whose gate net is that of its outer
    column is a dummy: its head is tied to that column in li1.
    """
    implant, in_nwell, lvt, head_space = DEVICES[device]
    width, length = nm(w), nm(l)
    count = len(gates)
    if len(columns) != count + 1:
        raise ValueError("a row of n fingers has n + 1 columns")
    gap = 2 * LICON_TO_GATE + LICON
    pitch = length + gap
    head_width = max(length, LICON + 2 * POLY_ENCLOSE_LICON)

    right = x + 2 * DIFF_BEYOND_POLY + count * length + (count - 1) * gap
    diff = rect(cell, "diff", x, y, right, y + width)
    implant_box = fill(cell, implant, grow(diff, IMPLANT_ENCLOSE))
    well = fill(cell, "nwell", grow(diff, NWELL_ENCLOSE)) if in_nwell else None

    # Source and drain columns
    licon_ys = cut_row(cut_count(width - 2 * DIFF_ENCLOSE_LICON, LICON, LICON_SPACE), LICON,
                       LICON_SPACE, y, width)
    li_bottom, li_top = licon_ys[0] - LI_END_LICON, licon_ys[-1] + LICON + LI_END_LICON
    # Keep the column's met1 inside the diff, which leaves the gate contacts room beside it.
    margin, end = CUTS["mcon"][3]
    mcon_bottom, mcon_top = max(li_bottom, y + end), min(li_top, y + width - end)
    mcon_ys = cut_row(cut_count(mcon_top - mcon_bottom, MCON, MCON_SPACE), MCON, MCON_SPACE,
                      mcon_bottom, mcon_top - mcon_bottom)
    column_list = []
    for i, net in enumerate(columns):
        centre = x + DIFF_BEYOND_POLY // 2 + i * pitch
        for cy in licon_ys:
            rect(cell, "licon", centre - LICON // 2, cy, centre + LICON // 2, cy + LICON)
        for cy in mcon_ys:
            rect(cell, "mcon", centre - MCON // 2, cy, centre + MCON // 2, cy + MCON)
        li = rect(cell, "li1", centre - LI_WIDTH // 2, li_bottom, centre + LI_WIDTH // 2, li_top)
        metal = rect(cell, "met1", centre - MCON // 2 - margin, min(y, mcon_ys[0] - end),
                     centre + MCON // 2 + margin, max(y + width, mcon_ys[-1] + MCON + end))
        column_list.append({"x": centre, "net": net, "li1": li, "met1": metal})

    # Gates and poly heads
    count_head = cut_count(head_width - 2 * POLY_ENCLOSE_LICON, LICON, LICON_SPACE)
    reach = head_space + LICON + POLY_END_LICON
    fingers = []
    npc_spans = {}
    for i, net in enumerate(gates):
        side = sides[net]
        left = x + DIFF_BEYOND_POLY + i * pitch
        centre = left + length // 2
        if side == "bottom":
            rect(cell, "poly", left, y - reach, left + length, y + width + POLY_BEYOND_DIFF)
            licon_bottom = y - head_space - LICON
        else:
            rect(cell, "poly", left, y - POLY_BEYOND_DIFF, left + length, y + width + reach)
            licon_bottom = y + width + head_space
        head = rect(cell, "poly", centre - head_width // 2, licon_bottom - POLY_END_LICON,
                    centre + head_width // 2, licon_bottom + LICON + POLY_END_LICON)
        xs = cut_row(count_head, LICON, LICON_SPACE, centre - head_width // 2, head_width)
        for cx in xs:
            rect(cell, "licon", cx, licon_bottom, cx + LICON, licon_bottom + LICON)
        li = rect(cell, "li1", xs[0] - LI_END_LICON, licon_bottom,
                  xs[-1] + LICON + LI_END_LICON, licon_bottom + LICON)
        span = npc_spans.setdefault(side, [xs[0], xs[-1] + LICON, licon_bottom])
        span[0], span[1] = min(span[0], xs[0]), max(span[1], xs[-1] + LICON)
        fingers.append({"x": centre, "net": net, "side": side, "poly": head, "li1": li,
                        "contact": (centre, licon_bottom + LICON // 2)})

    # Heads wider than the gate crowd the next finger's head on the same side: join those of one
    # net in poly. Heads on opposite sides do not face each other.
    for one, other in zip(fingers, fingers[1:]):
        space = other["poly"].left - one["poly"].right
        if space >= POLY_SPACE or one["side"] != other["side"]:
            continue
        if one["net"] != other["net"]:
            raise ValueError(f"poly heads of {one['net']} and {other['net']} are {space} nm apart;"
                             f" at L = {l} neighbouring fingers on one side need one gate net")
        fill(cell, "poly", db.Box(one["poly"].right, one["poly"].bottom,
                                  other["poly"].left, one["poly"].top))

    for side, (left, right, licon_bottom) in npc_spans.items():
        box = db.Box(left, licon_bottom, right, licon_bottom + LICON)
        fill(cell, "npc", grow(box, NPC_ENCLOSE_LICON))

    # Dummy ties
    dummies = []
    for finger, column in ((fingers[0], column_list[0]), (fingers[-1], column_list[-1])):
        if finger["net"] != column["net"]:
            continue
        dummies.append(finger)
        head, li = finger["li1"], column["li1"]
        rect(cell, "li1", li.left, min(li.bottom, head.bottom), li.right, max(li.top, head.top))
        rect(cell, "li1", min(li.left, head.left), head.bottom, max(li.right, head.right), head.top)

    # Gate straps
    straps = {}
    for finger in fingers:
        if any(finger is dummy for dummy in dummies):
            continue
        key = (finger["net"], finger["side"])
        straps[key] = straps.get(key, finger["li1"]) + finger["li1"]
    for (net, side), box in straps.items():
        for (other, other_side), other_box in straps.items():
            near = box.overlaps(grow(other_box, LI_SPACE - 1))
            if other != net and other_side == side and near:
                raise ValueError(f"gate straps of {net} and {other} cross on the {side} side")
        fill(cell, "li1", box)

    if lvt:
        gates_box = db.Box(x + DIFF_BEYOND_POLY, y, diff.right - DIFF_BEYOND_POLY, y + width)
        fill(cell, "lvtn", grow(gates_box, LVTN_ENCLOSE))

    outline = implant_box + (well or implant_box)
    for shape in [finger["poly"] for finger in fingers] + list(straps.values()):
        outline += shape
    return {"columns": column_list, "fingers": fingers, "straps": straps, "diff": diff,
            "well": well, "box": outline}


def gate_contact(cell, finger):
    """mcon and met1 on a finger's head, the pad long across the gate to keep clear of the
    source and drain columns; returns the pad."""
    x, y = finger["contact"]
    rect(cell, "mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)
    side, end = CUTS["mcon"][3]
    half = MCON // 2
    pad = db.Box(x - half - end, y - half - side, x + half + end, y + half + side)
    return fill(cell, "met1", min_area(pad, "met1"))


def column(row, index):
    return row["columns"][index]["x"]


# TAPS
def tap_strip(cell, kind, x1, y1, x2, y2):
    """A substrate tap (kind "p", in psdm) or an nwell tap (kind "n", in nsdm and its own nwell)
    on the tap box given in nm, contacted to met1 along its length."""
    tap = rect(cell, "tap", x1, y1, x2, y2)
    along = tap.width() >= tap.height()
    length = tap.width() if along else tap.height()
    start = tap.left if along else tap.bottom
    middle = (tap.bottom + tap.top) // 2 if along else (tap.left + tap.right) // 2

    def across(layer, low, high, half):
        if along:
            return rect(cell, layer, low, middle - half, high, middle + half)
        return rect(cell, layer, middle - half, low, middle + half, high)

    margin, end = CUTS["mcon"][3]
    inner = length - 2 * TAP_END_LICON
    licons = cut_row(cut_count(inner, LICON, LICON_SPACE), LICON, LICON_SPACE, start, length)
    mcons = cut_row(cut_count(inner, MCON, MCON_SPACE), MCON, MCON_SPACE, start, length)
    for layer, cuts in (("licon", licons), ("mcon", mcons)):
        for c in cuts:
            across(layer, c, c + LICON, LICON // 2)
    # The licon and mcon rows have different pitches, so on long strips the end mcons land
    # beyond li1 cut to the licon row (ct.4). Run li1 the whole strip, as met1 does.
    li = across("li1", start, start + length, LI_WIDTH // 2)
    metal = across("met1", min(start, mcons[0] - end), max(start + length, mcons[-1] + MCON + end),
                   MCON // 2 + margin)

    implant = fill(cell, "psdm" if kind == "p" else "nsdm", grow(tap, IMPLANT_ENCLOSE))
    well = fill(cell, "nwell", grow(tap, NWELL_ENCLOSE)) if kind == "n" else None
    return {"tap": tap, "li1": li, "met1": metal, "well": well, "box": implant + (well or implant)}


def guard_ring(cell, x1, y1, x2, y2):
    """A p-tap ring TAP_WIDTH wide round the clear box given in nm, with met1 all round."""
    inner = db.Box(x1, y1, x2, y2)
    outer = grow(inner, TAP_WIDTH)
    sides = [
        tap_strip(cell, "p", outer.left, outer.bottom, outer.right, inner.bottom),
        tap_strip(cell, "p", outer.left, inner.top, outer.right, outer.top),
        tap_strip(cell, "p", outer.left, inner.bottom, inner.left, inner.top),
        tap_strip(cell, "p", inner.right, inner.bottom, outer.right, inner.top),
    ]

    # Corner runs
    centre = grow(outer, -(TAP_WIDTH // 2))
    for layer, width in (("li1", LI_WIDTH), ("met1", MCON + 2 * CUTS["mcon"][3][0])):
        half = width // 2
        for x in (centre.left, centre.right):
            rect(cell, layer, x - half, centre.bottom - half, x + half, centre.top + half)
    return {"inner": inner, "outer": outer, "sides": [side["met1"] for side in sides],
            "box": grow(outer, IMPLANT_ENCLOSE)}


# RESISTOR
def res_high_po(cell, x, y, w, l, segments=1):
    """sky130_fd_pr__res_high_po, w by l in um, as equal vertical segments in series, joined in
    met1 at alternate ends; (x, y) is the lower left corner of the first segment's poly."""
    width, length = nm(w), nm(l)
    if length % (segments * GRID):
        raise ValueError(f"{l} um does not split into {segments} segments on the grid")
    part = length // segments
    top = y + 2 * RES_HEAD + part
    border = width - 2 * RES_SLOT_BORDER
    slots = cut_row(cut_count(border, RES_SLOT, RES_SLOT_SPACE), RES_SLOT, RES_SLOT_SPACE,
                    RES_SLOT_BORDER, border)
    margin, end = CUTS["mcon"][3]
    heads = []
    for i in range(segments):
        left = x + i * (width + RES_SPACE)
        rect(cell, "poly", left, y, left + width, top)
        rect(cell, "poly_res", left, y + RES_HEAD, left + width, top - RES_HEAD)
        pair = []
        for edge, toward in ((y, 1), (top, -1)):
            start = edge + toward * RES_SLOT_BORDER
            for sx in slots:
                rect(cell, "licon", left + sx, start,
                     left + sx + RES_SLOT, start + toward * RES_SLOT_LENGTH)
            li = rect(cell, "li1", left, edge,
                      left + width, edge + toward * (RES_HEAD + RES_LI_INTO_BODY))
            cuts = cut_array(cell, "mcon", li, MCON, MCON_SPACE)
            pair.append(fill(cell, "met1", grow(cuts, margin, end)))
        heads.append(pair)

    poly = db.Box(x, y, x + segments * width + (segments - 1) * RES_SPACE, top)
    rpm_side = max(RES_RPM_ENCLOSE, up((RES_RPM_WIDTH - width) // 2))
    rpm = fill(cell, "rpm", grow(poly, rpm_side, RES_RPM_ENCLOSE))
    fill(cell, "psdm", grow(poly, RES_PSDM_ENCLOSE))
    fill(cell, "npc", grow(poly, RES_NPC_ENCLOSE))

    for i in range(segments - 1):
        joint = 1 - i % 2
        fill(cell, "met1", heads[i][joint] + heads[i + 1][joint])
    return {"a": heads[0][0], "b": heads[-1][segments % 2], "body": poly, "box": rpm}


# MIM CAPACITOR
def mim_cap(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1, w by l in um, capm's lower left corner at (x, y) in nm. The
    top plate is met4 over the capm; the met3 bottom plate comes up to met4 in a via3 column on
    the right."""
    width, length = nm(w), nm(l)
    capm = rect(cell, "capm", x, y, x + width, y + length)
    contact = x + width + MIM_CONTACT_GAP
    size, space = CUTS["via3"][:2]
    metal3 = rect(cell, "met3", x - MIM_MET3_ENCLOSE, y - MIM_MET3_ENCLOSE,
                  contact + size + MIM_CONTACT_MET3, y + length + MIM_MET3_ENCLOSE)
    cut_array(cell, "via3", grow(capm, -MIM_VIA_INSET), size, space)
    top = fill(cell, "met4", grow(capm, -MIM_MET4_INSET))
    column = cut_array(cell, "via3", db.Box(contact, y, contact + size, y + length), size, space)
    bottom = fill(cell, "met4", grow(column, MIM_CONTACT_MET4))
    return {"top": top, "bottom": bottom, "met3": metal3, "capm": capm, "box": metal3}


# GATE BARS AND CUTS
def cut(cell, layer, x, y):
    half = CUTS[layer][0] // 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def gate_bar(cell, rows, net, side):
    """met1 bar over the contacted poly heads of net on one side of rows."""
    pads = [gate_contact(cell, finger) for row in rows for finger in row["fingers"]
            if finger["net"] == net and finger["side"] == side]
    bar = pads[0]
    for pad in pads[1:]:
        bar = bar + pad
    return fill(cell, "met1", bar)


def bar_via(cell, bar, x, y, top):
    """Stretches a gate bar to x and drops a via stack from it at (x, y)."""
    fill(cell, "met1", bar + db.Box(x - 130, bar.bottom, x + 130, bar.top))
    middle = bar.center().y
    if y != middle:
        rect(cell, "met1", x - 130, min(y, middle), x + 130, max(y, middle))
    via_stack(cell, x, y, "met1", top)


def stretch_columns(cell, row, indices, rail_y):
    """Runs the met1 of the given source and drain columns of a row on to rail_y."""
    for i in indices:
        metal = row["columns"][i]["met1"]
        rect(cell, "met1", metal.left, min(metal.bottom, rail_y), metal.right,
             max(metal.top, rail_y))


# OUTPUT
def write_gds(draw):
    """Draws a cell into a new layout and writes build/gds/CELL.gds, CELL being its top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{top.name}.gds")
