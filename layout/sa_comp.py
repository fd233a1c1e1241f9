import klayout.db as db

from devices import (block_cell, column, fill, gate_contact, horizontal, mos_row, pin, rect,
                     tap_strip, vertical, via_stack, write_gds)

WIDTH = 30400
HEIGHT = 26000
AXIS = 11000  # the latch and the input pair are mirrored about this x

# Core rows, lower edge of each diff strip
TAIL_Y = 3000
PAIR_LOW = 5800
PAIR_HIGH = 10300
LATCH_N = 16500
LATCH_P = 19600
PRECHARGE = 22100

# Risers beside the pair, distance from the axis
FOOT_RISER = 5800
INPUT_RISER = 6600
TAP_RISER = 7200

# Logic rows: nfets stand on LOGIC_N, pfets hang from LOGIC_P
LOGIC_N = 17000
LOGIC_P = 23600
LOGIC_BUS = 16345
LOGIC_WELL = 20700

# met2 tracks across the logic
TRACK = {"q": 18700, "reset_b": 19160, "stage": 19620, "lat": 20080, "set_b": 20540,
         "q_b": 21000}


def mirror(x):
    return 2 * AXIS - x


def riser(cell, x, y1, y2, width=400):
    vertical(cell, "met3", x, y1, y2, width, square=True)


def stub(cell, x1, x2, y):
    """met2 along y from a met1 contact at x1 to a met3 riser at x2."""
    via_stack(cell, x1, y, "met1", "met2")
    via_stack(cell, x2, y, "met2", "met3")
    horizontal(cell, "met2", x1, x2, y, 300)


# INPUT STAGE
def draw_input_stage(cell):
    left = AXIS - 2435
    rows = []
    for y, gates, columns, side in (
            (PAIR_LOW, ["inp", "inn"], ["foot_n", "tail", "foot_p"], "bottom"),
            (PAIR_HIGH, ["inn", "inp"], ["foot_p", "tail", "foot_n"], "top")):
        rows.append(mos_row(cell, left, y, "nfet_01v8", 4, 2, gates, columns,
                            {"inp": side, "inn": side}))
        # Dummies on their own diff, since every column of the pair is a live net
        for x in (left - 270 - 2580, left + 4870 + 270):
            mos_row(cell, x, y, "nfet_01v8", 4, 2, ["vss"], ["vss", "vss"], {"vss": side})
    fill(cell, "nsdm", db.Box(AXIS - 5410, PAIR_LOW - 125, AXIS + 5410, PAIR_HIGH + 4125))
    low, high = rows

    # Dummy ties to the rail
    for x in (AXIS - 5140, mirror(AXIS - 5140)):
        vertical(cell, "met1", x, 1000, PAIR_HIGH + 4000, 230)

    # Tail switch under the pair
    tail = mos_row(cell, AXIS - 585, TAIL_Y, "nfet_01v8", 2, 0.15, ["clk", "clk"],
                   ["vss", "tail", "vss"], {"clk": "bottom"})
    for index in (0, 2):
        vertical(cell, "met1", column(tail, index), 1000, TAIL_Y + 1000, 230)
    vertical(cell, "met1", AXIS, TAIL_Y + 1000, PAIR_HIGH + 1000, 230)
    via_stack(cell, AXIS, TAIL_Y - 440, "li1", "met3")

    # Drains out to the foot risers
    middle = PAIR_LOW + 2000
    for row, y_left, y_right in ((low, middle, middle),
                                 (high, PAIR_HIGH + 1500, PAIR_HIGH + 2500)):
        for index, y in ((0, y_left), (2, y_right)):
            entry = row["columns"][index]
            side = -1 if entry["net"] == "foot_n" else 1
            stub(cell, entry["x"], AXIS + side * FOOT_RISER, y)

    # Gates out to the input risers
    for finger in low["fingers"]:
        gate_contact(cell, finger)
        x, y = finger["contact"]
        side = -1 if finger["net"] == "inp" else 1
        stub(cell, x, AXIS + side * INPUT_RISER, y)
    for finger, y in zip(high["fingers"], (PAIR_HIGH + 5300, PAIR_HIGH + 4700)):
        pad = gate_contact(cell, finger)
        x = finger["x"]
        vertical(cell, "met1", x, pad.bottom, y, 260)
        side = -1 if finger["net"] == "inp" else 1
        stub(cell, x, AXIS + side * INPUT_RISER, y)
    for net, side, top in (("inp", -1, PAIR_HIGH + 4700), ("inn", 1, PAIR_HIGH + 5300)):
        x = AXIS + side * INPUT_RISER
        riser(cell, x, low["fingers"][0]["contact"][1], top)
        pin(cell, "met3", db.Box(x - 200, PAIR_LOW, x + 200, PAIR_LOW + 2000), net)


# LATCH AND PRECHARGE
def draw_latch(cell):
    rows = {}
    for name, y, device, side, columns in (
            ("n", LATCH_N, "nfet_01v8", "top", ["foot_n", "lat_n"]),
            ("p", LATCH_P, "pfet_01v8", "bottom", ["vdd", "lat_n"])):
        left = mos_row(cell, AXIS - 1635, y, device, 2, 0.5, ["lat_p"], columns, {"lat_p": side})
        mirrored = [{"foot_n": "foot_p", "lat_n": "lat_p"}.get(net, net) for net in columns[::-1]]
        right = mos_row(cell, AXIS + 555, y, device, 2, 0.5, ["lat_n"], mirrored, {"lat_n": side})
        rows[name] = (left, right)

    # Gate heads of the n and p halves meet between the rows
    for index in (0, 1):
        low, high = rows["n"][index]["fingers"][0], rows["p"][index]["fingers"][0]
        x = low["x"]
        rect(cell, "poly", x - 250, low["poly"].top, x + 250, high["poly"].bottom)
        rect(cell, "npc", x - 185, low["poly"].top - 40, x + 185, high["poly"].bottom + 40)
        rect(cell, "li1", x - 85, low["li1"].bottom, x + 85, high["li1"].top)

    # Drains of each side in one met1 column
    for index in (0, 1):
        x = column(rows["n"][index], 1 - index)
        vertical(cell, "met1", x, LATCH_N + 1000, LATCH_P + 1000, 230)

    # Cross coupling, one met2 run each way, equal in length
    for drain, gate, y in ((AXIS - 700, AXIS + 1095, LATCH_N + 2260),
                           (AXIS + 700, AXIS - 1095, LATCH_P - 320)):
        via_stack(cell, drain, y)
        via_stack(cell, gate, y, "li1", "met2")
        horizontal(cell, "met2", drain, gate, y, 300)

    # Precharge devices
    left = mos_row(cell, AXIS - 2075, PRECHARGE, "pfet_01v8", 1, 0.15, ["clk", "clk"],
                   ["foot_n", "vdd", "lat_n"], {"clk": "top"})
    right = mos_row(cell, AXIS + 905, PRECHARGE, "pfet_01v8", 1, 0.15, ["clk", "clk"],
                    ["lat_p", "vdd", "foot_p"], {"clk": "top"})
    strap = left["straps"][("clk", "top")]
    rect(cell, "li1", strap.left, strap.bottom, right["straps"][("clk", "top")].right, strap.top)
    via_stack(cell, AXIS, strap.center().y, "li1", "met3")
    riser(cell, AXIS, TAIL_Y - 440, strap.center().y)
    pin(cell, "met3", db.Box(AXIS - 200, PAIR_HIGH + 5800, AXIS + 200, LATCH_N), "clk")

    # Latch drains to the precharge drains, and the supply up to the rail
    for side in (-1, 1):
        inner, outer = AXIS + side * 700, AXIS + side * 1050
        rect(cell, "met1", min(inner, outer) - 115, LATCH_P + 1900, max(inner, outer) + 115,
             PRECHARGE + 100)
        vertical(cell, "met1", AXIS + side * 1490, LATCH_P + 1000, HEIGHT - 1000, 230)

    # Feet out to the risers
    for side in (-1, 1):
        riser_x = AXIS + side * FOOT_RISER
        stub(cell, AXIS + side * 1490, riser_x, LATCH_N + 1000)
        stub(cell, AXIS + side * 1930, riser_x, PRECHARGE + 500)
        riser(cell, riser_x, PAIR_LOW + 2000, PRECHARGE + 500)

    # One psdm over the latch and precharge pfets, whose implants end closer than psdm.1 allows
    fill(cell, "psdm", db.Box(AXIS - 2200, LATCH_P - 125, AXIS + 2200, PRECHARGE + 1125))
    fill(cell, "nwell", db.Box(AXIS - 2500, LATCH_N + 2340, AXIS + 2500, LOGIC_WELL))
    return rows


# LOGIC
def gate_pair(cell, x, gate, nfet, pfet, flip=False):
    """An nfet on LOGIC_N and a pfet hanging from LOGIC_P, one finger each, their gates
    joined in li1. nfet and pfet are (w, l, [left, right]); flip mirrors the pair about the
    axis, x still being the unflipped nfet's left edge."""
    rows = {}
    centre = x + 290 + round(nfet[1] * 1000) // 2
    for name, (w, l, columns) in (("n", nfet), ("p", pfet)):
        width, length = round(w * 1000), round(l * 1000)
        left = centre - 290 - length // 2
        span = 580 + length
        if flip:
            left, columns = mirror(left) - span, columns[::-1]
        y = LOGIC_N if name == "n" else LOGIC_P - width
        device = "nfet_01v8" if name == "n" else "pfet_01v8"
        side = "top" if name == "n" else "bottom"
        rows[name] = mos_row(cell, left, y, device, w, l, [gate], columns, {gate: side})
    low, high = rows["n"]["fingers"][0], rows["p"]["fingers"][0]
    rect(cell, "li1", low["x"] - 85, low["li1"].bottom, low["x"] + 85, high["li1"].top)

    # Supplies
    for entry in rows["n"]["columns"]:
        if entry["net"] == "vss":
            vertical(cell, "met1", entry["x"], LOGIC_BUS, LOGIC_N + 300, 230)
    for entry in rows["p"]["columns"]:
        if entry["net"] == "vdd":
            vertical(cell, "met1", entry["x"], LOGIC_P - 300, HEIGHT - 1000, 230)
    return rows


def gate_via(cell, rows, x, y):
    """li1 from the gate link across to x, and a via up to met2 there."""
    finger = rows["n"]["fingers"][0]["x"]
    # As tall as the via's li1 pad, which leaves no notch beside the gate link
    horizontal(cell, "li1", min(x, finger), max(x, finger), y, 330)
    via_stack(cell, x, y, "li1", "met2")


def output(cell, rows, net):
    """met1 from the nfet's column of net up to the pfet's; returns its x at the pfet."""
    low = [entry for entry in rows["n"]["columns"] if entry["net"] == net][0]
    high = [entry for entry in rows["p"]["columns"] if entry["net"] == net][0]
    jog = TRACK["q"] - 300
    vertical(cell, "met1", low["x"], LOGIC_N + 300, jog, 230)
    horizontal(cell, "met1", low["x"], high["x"], jog, 230, square=True)
    vertical(cell, "met1", high["x"], jog, LOGIC_P - 300, 230)
    return high["x"]


def track(cell, net, x1, x2):
    via_stack(cell, x1, TRACK[net])
    via_stack(cell, x2, TRACK[net])
    horizontal(cell, "met2", x1, x2, TRACK[net], 300)


def draw_logic(cell):
    first = AXIS + 7950
    pitch = 1400
    xs = [first, first + 1700] + [first + 1700 + pitch * i for i in range(1, 7)]

    # Isolation inverters, one side mirrored onto the other
    sides = {}
    for flip, lat, out, out_b in ((False, "lat_p", "reset", "reset_b"),
                                  (True, "lat_n", "set", "set_b")):
        one = gate_pair(cell, xs[0], lat, (1, 0.15, ["vss", out]), (0.42, 0.8, ["vdd", out]), flip)
        two = gate_pair(cell, xs[1], out, (0.5, 0.15, ["vss", out_b]), (1, 0.15, ["vdd", out_b]),
                        flip)
        source = 1 if flip else 0
        source_one, source_two = column(one["n"], source), column(two["n"], source)
        gate_via(cell, one, source_one, TRACK["lat"])
        gate_via(cell, two, source_two, TRACK["stage"])
        first_out = output(cell, one, out)
        via_stack(cell, first_out, TRACK["stage"])
        horizontal(cell, "met2", first_out, source_two, TRACK["stage"], 300)
        sides[out_b] = output(cell, two, out_b)
        lat_x = AXIS + (-700 if flip else 700)
        via_stack(cell, lat_x, TRACK["lat"])
        horizontal(cell, "met2", lat_x, source_one, TRACK["lat"], 300)

    # SR latch: two NAND gates, the inputs at the foot of each stack
    set_foot = gate_pair(cell, xs[2], "set_b", (1, 0.15, ["vss", "set_mid"]),
                         (1, 0.15, ["vdd", "q"]))
    set_hold = gate_pair(cell, xs[3], "q_b", (1, 0.15, ["set_mid", "q"]), (1, 0.15, ["q", "vdd"]))
    reset_hold = gate_pair(cell, xs[4], "q", (1, 0.15, ["q_b", "rst_mid"]),
                           (1, 0.15, ["vdd", "q_b"]))
    reset_foot = gate_pair(cell, xs[5], "reset_b", (1, 0.15, ["rst_mid", "vss"]),
                        (1, 0.15, ["q_b", "vdd"]))
    for low, high in ((set_foot, set_hold), (reset_hold, reset_foot)):
        rect(cell, "met1", column(low["n"], 1) - 115, LOGIC_N + 350, column(high["n"], 0) + 115,
             LOGIC_N + 650)
    for low, high in ((set_foot, set_hold), (reset_hold, reset_foot)):
        rect(cell, "met1", column(low["p"], 1) - 115, LOGIC_P - 650, column(high["p"], 0) + 115,
             LOGIC_P - 350)

    gate_via(cell, set_foot, column(set_foot["n"], 0), TRACK["set_b"])
    via_stack(cell, sides["set_b"], TRACK["set_b"])
    horizontal(cell, "met2", sides["set_b"], column(set_foot["n"], 0), TRACK["set_b"], 300)

    gate_via(cell, reset_foot, column(reset_foot["n"], 1), TRACK["reset_b"])
    via_stack(cell, sides["reset_b"], TRACK["reset_b"])
    horizontal(cell, "met2", sides["reset_b"], column(reset_foot["n"], 1), TRACK["reset_b"], 300)

    # q and q_b
    vertical(cell, "met1", column(set_foot["p"], 1), TRACK["q"], LOGIC_P - 300, 230)
    vertical(cell, "met1", column(set_hold["n"], 1), LOGIC_N + 300, TRACK["q"], 230)
    vertical(cell, "met1", column(reset_hold["n"], 0), LOGIC_N + 300, TRACK["q_b"], 230)
    vertical(cell, "met1", column(reset_foot["p"], 0), TRACK["q_b"], LOGIC_P - 300, 230)
    gate_via(cell, set_hold, column(set_hold["n"], 0), TRACK["q_b"])
    gate_via(cell, reset_hold, column(reset_hold["n"], 1), TRACK["q"])

    # Output buffer
    first_buffer = gate_pair(cell, xs[6], "q", (0.65, 0.15, ["vss", "cmp_b"]),
                             (1, 0.15, ["vdd", "cmp_b"]))
    second_buffer = gate_pair(cell, xs[7], "cmp_b", (1, 0.15, ["vss", "cmp"]),
                              (2, 0.15, ["vdd", "cmp"]))
    gate_via(cell, first_buffer, column(first_buffer["n"], 0), TRACK["q"])
    gate_via(cell, second_buffer, column(second_buffer["n"], 0), TRACK["stage"])
    for x in (column(set_foot["p"], 1), column(set_hold["n"], 1)):
        via_stack(cell, x, TRACK["q"])
    horizontal(cell, "met2", column(set_foot["p"], 1), column(first_buffer["n"], 0), TRACK["q"],
               300)
    for x in (column(reset_hold["n"], 0), column(reset_foot["p"], 0)):
        via_stack(cell, x, TRACK["q_b"])
    horizontal(cell, "met2", column(set_hold["n"], 0), column(reset_foot["p"], 0), TRACK["q_b"],
               300)
    middle = output(cell, first_buffer, "cmp_b")
    via_stack(cell, middle, TRACK["stage"])
    horizontal(cell, "met2", middle, column(second_buffer["n"], 0), TRACK["stage"], 300)
    out = output(cell, second_buffer, "cmp")
    pin(cell, "met1", db.Box(out - 115, LOGIC_N + 300, out + 115, TRACK["q"] - 300), "cmp")

    # Implants and wells over each logic group
    groups = ((mirror(xs[1] + 1100), mirror(xs[0] - 500)), (xs[0] - 500, xs[7] + 1100))
    for left, right in groups:
        fill(cell, "nsdm", db.Box(left, LOGIC_N - 125, right, LOGIC_N + 1125))
        fill(cell, "psdm", db.Box(left, LOGIC_P - 2125, right, LOGIC_P + 125))
    return xs


# SUBSTRATE AND WELL TAPS
def draw_taps(cell, xs):
    tap_strip(cell, "p", 500, 855, WIDTH - 500, 1145)
    tap_strip(cell, "n", 500, HEIGHT - 1145, WIDTH - 500, HEIGHT - 855)
    fill(cell, "nwell", db.Box(0, LOGIC_WELL, WIDTH, HEIGHT - 500))
    for side in (-1, 1):
        x = AXIS + side * TAP_RISER
        tap_strip(cell, "p", x - 145, 1600, x + 145, LOGIC_BUS + 145)
        rect(cell, "psdm", x - 270, 1145, x + 270, 1600)
    # The logic's vss buses abut the vertical taps, and li1 and met1 bridge each joint
    tap_strip(cell, "p", mirror(xs[1] + 1100), LOGIC_BUS - 145, AXIS - TAP_RISER - 145,
              LOGIC_BUS + 145)
    tap_strip(cell, "p", AXIS + TAP_RISER + 145, LOGIC_BUS - 145, xs[7] + 1100, LOGIC_BUS + 145)
    for side in (-1, 1):
        x = AXIS + side * TAP_RISER
        horizontal(cell, "met1", x, x + side * 600, LOGIC_BUS, 290)
        horizontal(cell, "li1", x, x + side * 600, LOGIC_BUS, 170)


def draw_sa_comp(layout):
    cell = block_cell(layout, "sa_comp", WIDTH, HEIGHT)
    draw_input_stage(cell)
    draw_latch(cell)
    xs = draw_logic(cell)
    draw_taps(cell, xs)
    return cell


if __name__ == "__main__":
    write_gds(draw_sa_comp)
