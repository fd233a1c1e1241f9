import klayout.db as db

from devices import (DNWELL_BEYOND_NWELL, NWELL_BEYOND_DNWELL, PTAP_TO_NWELL, RAIL, TAP_WIDTH,
                     bar_via, block_cell, column, cut, fill, gate_bar, gate_contact, grow,
                     guard_ring, horizontal, mim_cap, mos_row, pin, rect, res_high_po, snap,
                     stretch_columns, tap_strip, vertical, via_stack, write_gds)

# OTA
OTA_WIDTH = 124000
OTA_HEIGHT = 139000
OTA_WIRE = 500
OTA_PIN_VIA = 3500  # via2 high enough that the met3 pad stays above the lowest 3 um

OTA_PINS = {"inp": 4540, "inn": 30610, "pb": 50000, "nb": 71750, "o1p": 79500, "o1n": 82500,
            "vctrl": 96500, "outp": 100000, "outn": 103000}


def bus(cell, rows, net, y, ends=()):
    """met2 bus at y with a via on every column of net in rows, stretched to reach ends."""
    xs = [entry["x"] for row in rows for entry in row["columns"] if entry["net"] == net]
    for x in xs:
        via_stack(cell, x, y, "met1", "met2")
    reach = xs + list(ends)
    return horizontal(cell, "met2", min(reach), max(reach), y, OTA_WIRE, square=True)


def riser(cell, x, y1, y2):
    vertical(cell, "met3", x, y1, y2, OTA_WIRE, square=True)


def draw_ota(layout):
    cell = block_cell(layout, "ota", OTA_WIDTH, OTA_HEIGHT)

    # RAILS
    tap_strip(cell, "p", 2000, 700, OTA_WIDTH - 2000, 1300)

    # PINS
    pins = {}
    for name, x in OTA_PINS.items():
        pins[name] = rect(cell, "met2", x - 500, 0, x + 500, 3700)
        pin(cell, "met2", pins[name], name)
        via_stack(cell, x, OTA_PIN_VIA, "met2", "met3")

    # SECOND STAGE SINKS
    columns = ["vss", "vss"]
    for part in "ABBA" * 10:
        columns += [{"A": "outp", "B": "outn"}[part], "vss"]
    sinks = mos_row(cell, 8965, 4500, "nfet_01v8", 4, 1, ["vss"] + ["nb"] * 80 + ["vss"],
                    columns + ["vss"], {"nb": "top", "vss": "top"})
    bus(cell, [sinks], "outp", 5500)
    bus(cell, [sinks], "outn", 7500)
    ties = tap_strip(cell, "p", 2000, 10200, 121000, 10490)
    for entry in sinks["columns"]:
        if entry["net"] == "vss":
            rect(cell, "met1", entry["x"] - 115, 1000, entry["x"] + 115, ties["met1"].top)
    stubs = [finger for finger in sinks["fingers"] if finger["net"] == "nb"][4::8]
    for finger in stubs:
        pad = gate_contact(cell, finger)
        rect(cell, "met1", finger["x"] - 115, pad.bottom, finger["x"] + 115, 9860)
        via_stack(cell, finger["x"], 9700, "met1", "met2")
    horizontal(cell, "met2", stubs[0]["x"], stubs[-1]["x"], 9700, OTA_WIRE, square=True)

    # INPUT PAIR
    low, high = 13400, 25800
    pair = []
    for y, parts in ((low, "BAAB"), (high, "ABBA")):
        gates, columns = ["tail"], ["tail", "tail"]
        for part in parts:
            gates += [{"A": "inp", "B": "inn"}[part]] * 8
            columns += [{"A": "d1p", "B": "d1n"}[part], "tail"] * 4
        pair.append(mos_row(cell, 4000, y, "nfet_01v8_lvt", 11, 0.5, gates + ["tail"],
                            columns + ["tail"], {"inp": "top", "inn": "bottom", "tail": "top"}))
    ring = guard_ring(cell, 3475, low - 900, 31675, high + 11900)
    sides = [ring["outer"].left + TAP_WIDTH // 2, ring["outer"].right - TAP_WIDTH // 2]
    for row, y in zip(pair, (low, high)):
        bus(cell, [row], "tail", y + 1000, sides + [32600])
        for x in sides:
            via_stack(cell, x, y + 1000, "met1", "met2")
        bus(cell, [row], "d1p", y + 3000, [33600])
        bus(cell, [row], "d1n", y + 5000, [34600])
        left, right = row["fingers"][0]["x"], row["fingers"][-1]["x"]
        bar_via(cell, gate_bar(cell, [row], "inp", "top"), left, y + 11600, "met3")
        bar_via(cell, gate_bar(cell, [row], "inn", "bottom"), right, y - 600, "met3")
    for x, y in ((32600, 1000), (33600, 3000), (34600, 5000)):
        via_stack(cell, x, low + y, "met2", "met3")
        via_stack(cell, x, high + y, "met2", "met3")
        riser(cell, x, low + y, high + y)
    riser(cell, OTA_PINS["inp"], OTA_PIN_VIA, high + 11600)
    riser(cell, OTA_PINS["inn"], OTA_PIN_VIA, high - 600)

    # ISOLATED P-WELL
    # The p-tap ring carries the pair's bulk on the tail. The nwell ring over the dnwell edge
    # closes on the loads' nwell above, whose tap strip is its fourth side: a separate nwell
    # would have to keep 4.5 um from the dnwell.
    inner = grow(ring["outer"], 150)
    loads_well = 38400
    deep = fill(cell, "dnwell", db.Box(inner.left - DNWELL_BEYOND_NWELL,
                                       inner.bottom - DNWELL_BEYOND_NWELL,
                                       inner.right + DNWELL_BEYOND_NWELL,
                                       loads_well + DNWELL_BEYOND_NWELL))
    outer = grow(deep, NWELL_BEYOND_DNWELL)
    assert outer.bottom - ties["tap"].top >= PTAP_TO_NWELL
    rect(cell, "nwell", 500, outer.bottom, inner.left, loads_well)
    rect(cell, "nwell", 500, outer.bottom, outer.right, inner.bottom)
    rect(cell, "nwell", inner.right, outer.bottom, outer.right, loads_well)
    well_y = snap((outer.bottom + inner.bottom) // 2)
    well_x = snap((inner.right + outer.right) // 2)
    half = TAP_WIDTH // 2
    loads_tap = loads_well + 500 + half
    tap_strip(cell, "n", 1000, well_y - half, well_x + half, well_y + half)
    # The side strips stop 0.3 um short of the others, whose end mcons would crowd theirs
    # (mcon.2); li1, met1 and nsdm bridge the gaps.
    for x in (1000 + half, well_x):
        tap_strip(cell, "n", x - half, well_y + half + 300, x + half, loads_tap - half - 300)
        rect(cell, "nsdm", x - half - 125, well_y, x + half + 125, loads_tap)
        vertical(cell, "li1", x, well_y, loads_tap, 170)
        vertical(cell, "met1", x, well_y, loads_tap, 230)
    rect(cell, "met1", 300, well_y - 115, 1300, loads_tap - half)

    # TAIL AND CASCODE BIAS
    tail_columns = ["vss", "vss"] + ["tail", "vss"] * 12 + ["tail", "tail"]
    tail = mos_row(cell, 35600, low, "nfet_01v8", 4, 1, ["vss"] + ["nb"] * 25 + ["tail"],
                   tail_columns, {"nb": "top", "vss": "top", "tail": "top"})
    for entry in tail["columns"]:
        if entry["net"] == "vss":
            rect(cell, "met1", entry["x"] - 115, ties["met1"].bottom, entry["x"] + 115, low)
    bar_via(cell, gate_bar(cell, [tail], "nb", "top"), OTA_PINS["nb"], low + 4600, "met3")
    via_stack(cell, OTA_PINS["nb"], 9700, "met2", "met3")
    riser(cell, OTA_PINS["nb"], OTA_PIN_VIA, low + 4600)

    diode = mos_row(cell, 74900, low + 500, "nfet_01v8", 1, 1, ["vcas"], ["tail", "vcas"],
                    {"vcas": "top"})
    bus(cell, [tail, diode], "tail", low + 1000, [32600])
    vcas = diode["columns"][1]["x"]
    via_stack(cell, vcas, low + 1000, "met1", "met3")

    # CASCODES
    # Units of four fingers on their own diff, since the two sides share no column.
    x, cascodes = 35600, []
    pattern = "ABBABAAB"
    for index, part in enumerate(pattern):
        source, drain = {"A": ("d1p", "o1p"), "B": ("d1n", "o1n")}[part]
        gates, columns = ["vcas"] * 4, [source, drain, source, drain, source]
        if index == 0:
            gates, columns = [source] + gates, [source] + columns
        if index == len(pattern) - 1:
            gates, columns = gates + [source], columns + [source]
        row = mos_row(cell, x, high, "nfet_01v8_lvt", 10, 0.5, gates, columns,
                      {"vcas": "top", source: "top"})
        cascodes.append(row)
        x = row["diff"].right + 600
    fill(cell, "nsdm", grow(cascodes[0]["diff"] + cascodes[-1]["diff"], 125))
    bus(cell, cascodes, "d1p", high + 3000, [pair[1]["columns"][0]["x"]])
    bus(cell, cascodes, "d1n", high + 5000, [pair[1]["columns"][0]["x"]])
    bus(cell, cascodes, "o1p", high + 7000, [OTA_PINS["o1p"]])
    bus(cell, cascodes, "o1n", high + 9000, [OTA_PINS["o1n"]])
    bar_via(cell, gate_bar(cell, cascodes, "vcas", "top"), vcas, high + 10600, "met3")

    # SUBSTRATE TIES
    middle = tap_strip(cell, "p", 35000, 20800, 121000, 21090)
    top = tap_strip(cell, "p", outer.right + 155, 37200, 121000, 37490)
    rect(cell, "met1", 120300, ties["met1"].bottom, 120700, top["met1"].top)

    # LOADS AND OUTPUT DRIVERS
    fill(cell, "nwell", db.Box(500, loads_well, OTA_WIDTH - 500, 63100))
    base = 41000
    loads = mos_row(cell, 2000, base, "pfet_01v8_lvt", 20, 4,
                    ["o1p"] + ["pb"] * 14 + ["o1n"],
                    ["o1p", "o1p"] + ["vdd", "o1n", "vdd", "o1p"] * 3 + ["vdd", "o1n", "o1n"],
                    {"pb": "bottom", "o1p": "top", "o1n": "top"})
    # The bias source's drain column lines up with the diode's so that one met3 riser takes vcas.
    feed = mos_row(cell, 71900, base, "pfet_01v8_lvt", 20, 4, ["pb"], ["vdd", "vcas"],
                   {"pb": "bottom"})
    columns = ["vdd", "vdd"]
    gates = ["vdd"]
    for part in "ABBAABBA":
        columns += [{"A": "outp", "B": "outn"}[part], "vdd"]
        gates += [{"A": "o1p", "B": "o1n"}[part]] * 2
    drivers = mos_row(cell, 86000, base, "pfet_01v8_lvt", 20, 0.7, gates + ["vdd"], columns + ["vdd"],
                      {"o1p": "top", "o1n": "bottom", "vdd": "top"})
    assert feed["columns"][1]["x"] == vcas

    bus(cell, [loads, feed, drivers], "vdd", base + 2000, [800, OTA_WIDTH - 800])
    for x in (800, OTA_WIDTH - 800):
        via_stack(cell, x, base + 2000, "met1", "met2")
    bus(cell, [loads], "o1p", base + 6000, [OTA_PINS["o1p"]])
    bus(cell, [loads], "o1n", base + 10000, [OTA_PINS["o1n"]])
    bus(cell, [drivers], "outp", base + 14000, [OTA_PINS["outp"]])
    bus(cell, [drivers], "outn", base + 18000, [OTA_PINS["outn"]])
    bar_via(cell, gate_bar(cell, [loads, feed], "pb", "bottom"), OTA_PINS["pb"], base - 900, "met3")
    via_stack(cell, vcas, base + 4000, "met1", "met3")
    riser(cell, vcas, low + 1000, base + 4000)
    riser(cell, OTA_PINS["pb"], OTA_PIN_VIA, base - 900)
    bar_via(cell, gate_bar(cell, [drivers], "o1p", "top"), OTA_PINS["o1p"], base + 20800, "met3")
    bar_via(cell, gate_bar(cell, [drivers], "o1n", "bottom"), OTA_PINS["o1n"], base - 900, "met3")

    tap_strip(cell, "n", 1000, 38900, OTA_WIDTH - 1000, 39190)
    upper = tap_strip(cell, "n", 1000, 62400, OTA_WIDTH - 1000, 62690)
    for x in (300, OTA_WIDTH - 1300):
        rect(cell, "met1", x, 38900, x + 1000, OTA_HEIGHT - RAIL)

    # COMMON-MODE LOADS
    fill(cell, "nwell", db.Box(83000, 62400, 96000, 75300))
    trim = mos_row(cell, 84000, 64500, "pfet_01v8_lvt", 10, 1, ["o1p"] + ["vctrl"] * 6 + ["o1n"],
                   ["o1p", "o1p", "vdd", "o1n", "vdd", "o1p", "vdd", "o1n", "o1n"],
                   {"vctrl": "bottom", "o1p": "top", "o1n": "top"})
    bus(cell, [trim], "vdd", 65500, [83300])
    rect(cell, "met1", 83170, upper["met1"].bottom, 83430, 65500)
    via_stack(cell, 83300, 65500, "met1", "met2")
    bus(cell, [trim], "o1p", 68500, [OTA_PINS["o1p"]])
    bus(cell, [trim], "o1n", 71500, [OTA_PINS["o1n"]])
    bar_via(cell, gate_bar(cell, [trim], "vctrl", "bottom"), OTA_PINS["vctrl"], 64180, "met3")
    riser(cell, OTA_PINS["vctrl"], OTA_PIN_VIA, 64180)

    # NULLING RESISTORS
    resistors = [res_high_po(cell, x, 64500, 2, 4.25) for x in (57100, 59700, 62300, 64900)]
    fill(cell, "rpm", resistors[0]["box"] + resistors[3]["box"])
    # Dummy segments are shorted to vss so that LVS drops them.
    for dummy in (resistors[0], resistors[3]):
        fill(cell, "met1", dummy["a"] + dummy["b"])
        via_stack(cell, dummy["a"].center().x, 68600, "met1", "met2")
    horizontal(cell, "met2", resistors[0]["a"].center().x, resistors[3]["a"].center().x, 68600,
               OTA_WIRE, square=True)
    ground = resistors[0]["a"].center().x
    res_tap = tap_strip(cell, "p", 56000, 63550, 68000, 63840)
    for y in (top["met1"].center().y, res_tap["met1"].center().y):
        via_stack(cell, ground, y, "met1", "met3")
    via_stack(cell, ground, 68600, "met2", "met3")
    riser(cell, ground, top["met1"].center().y, 68600)

    for resistor, net, y in ((resistors[1], "o1p", 65000), (resistors[2], "o1n", 65800)):
        x = resistor["a"].center().x
        via_stack(cell, x, y, "met1", "met2")
        horizontal(cell, "met2", x, OTA_PINS[net], y, OTA_WIRE, square=True)
        via_stack(cell, OTA_PINS[net], y, "met2", "met3")

    # MILLER CAPACITORS
    lefts = [970, 31370, 63770, 94170]
    rows = ((77000, "pnnp", 8000, 11000), (110400, "nppn", 16000, 19000))
    # Channel buses keep 1.34 um from every capm, the space Magic asks of unrelated met3.
    levels = {"outp": 106100, "czp": 106900, "czn": 107700, "outn": 108500}
    for y, order, top_offset, bottom_offset in rows:
        for left, side in zip(lefts, order):
            cap = mim_cap(cell, left, y, 26, 26)
            plate, edge = ("czp", "outp") if side == "p" else ("czn", "outn")
            for offset, net in ((top_offset, plate), (bottom_offset, edge)):
                x, level = left + offset, levels[net]
                if y < level:
                    near, far = cap["capm"].top - 500, level + 300
                else:
                    near, far = cap["capm"].bottom + 500, level - 300
                rect(cell, "met4" if net == plate else "met3", x - 300, near, x + 300, far)
                if net == plate:
                    rect(cell, "met3", x - 300, level - 300, x + 300, level + 300)
                    cut(cell, "via3", x, level)
                cut(cell, "via2", x, level)
    for level in levels.values():
        horizontal(cell, "met2", lefts[0] + 8000, lefts[3] + 19000, level, OTA_WIRE, square=True)

    # Exits to the resistors and the output risers
    exits = {"outp": 60800, "czp": 61600, "czn": 62400, "outn": 63200}
    ends = {"outp": 74300, "czp": 72500, "czn": 72500, "outn": 75000}
    for net, x in exits.items():
        via_stack(cell, x, levels[net], "met1", "met2")
        vertical(cell, "met1", x, ends[net], levels[net], 400, square=True)
    for net in ("outp", "outn"):
        via_stack(cell, exits[net], ends[net], "met1", "met2")
        horizontal(cell, "met2", exits[net], OTA_PINS[net], ends[net], OTA_WIRE, square=True)
        via_stack(cell, OTA_PINS[net], ends[net], "met2", "met3")

    # OUTPUT AND FIRST-STAGE RISERS
    for net, vias in (("o1p", (high + 7000, base + 6000, 68500)),
                      ("o1n", (high + 9000, base + 10000, 71500)),
                      ("outp", (5500, base + 14000)),
                      ("outn", (7500, base + 18000))):
        for y in vias:
            via_stack(cell, OTA_PINS[net], y, "met2", "met3")
        riser(cell, OTA_PINS[net], OTA_PIN_VIA, max(vias + (ends.get(net, 0),)))

    return cell, pins


# CMFB
CMFB_WIDTH = 41000
CMFB_HEIGHT = 36000

# Resistor array
CMFB_RES_X = 2200
CMFB_RES_Y = 3000
CMFB_RES_PITCH = 1100
CMFB_SEGMENT = 18.75

# Caps above the array
CMFB_CAP_X = 3200
CMFB_CAP_Y = 26600
CMFB_CAP_PITCH = 8900  # keeps the second top plate 0.4 um from the first cap's contact (met4.5b)
CMFB_ISLAND_Y = 24800

# Transistor rows
CMFB_ROW_X = 22500
CMFB_TAIL_Y = 3500
CMFB_PAIR_Y = 9000
CMFB_LOAD_Y = 21000
CMFB_NWELL_Y = 19800

# Pins
CMFB_PINS = {"outp": 3550, "pb": 6550, "en": 9550, "vcm": 14050, "vctrl": 17050, "outn": 20050,
             "nb": 24580, "o1p": 31400, "o1n": 34405, "en_b": 37465}

# Pins under the array turn into met3: track height, lane x and lane top
CMFB_TRACKS = {"pb": (3200, 37790, 20640), "en": (3900, 34365, 20640),
               "vcm": (4600, 25410, 19315), "vctrl": (5300, 24225, 21500)}
CMFB_VOCM_X = 11750
CMFB_VOCM_Y = 8685
CMFB_ST_X = 39935
CMFB_ST_Y = 7815
CMFB_TCM_X = 27160
CMFB_DCM_X = 27385


def track(cell, row, indices, y):
    """Vias on the given columns of a row and a met2 run through them."""
    pads = [via_stack(cell, column(row, i), y)["met2"] for i in indices]
    left = min(pad.left for pad in pads)
    right = max(pad.right for pad in pads)
    return rect(cell, "met2", left, y - 160, right, y + 160)


def diode_tie(cell, row, index, side):
    """Joins a drain column in li1 to the gate heads on both sides of it."""
    li = row["columns"][index]["li1"]
    left = row["fingers"][index - 1]["li1"]
    right = row["fingers"][index]["li1"]
    if side == "top":
        rect(cell, "li1", li.left, li.top - 10, li.right, left.top)
    else:
        rect(cell, "li1", li.left, left.bottom, li.right, li.bottom + 10)
    rect(cell, "li1", left.right, left.bottom, right.left, left.top)


def gate_via(cell, row, index, top, offset):
    """Gate contact on a finger head and a via stack pushed away from the diff."""
    head = row["fingers"][index]
    gate_contact(cell, head)
    x, y = head["contact"]
    return via_stack(cell, x, y + offset, "met1", top)


def draw_cmfb(layout):
    cell = block_cell(layout, "cmfb", CMFB_WIDTH, CMFB_HEIGHT)

    # RAILS AND TAPS
    tap_strip(cell, "p", 500, 855, CMFB_WIDTH - 500, 1145)
    tap_strip(cell, "p", 40300, 1800, 40590, 19500)
    tap_strip(cell, "n", CMFB_ROW_X, CMFB_HEIGHT - 1145, 40200, CMFB_HEIGHT - 855)
    rect(cell, "nwell", 22100, CMFB_NWELL_Y, 40500, CMFB_HEIGHT - 675)

    # The tap beside the array shares the resistors' psdm to avoid a psdm.1 notch.
    left = tap_strip(cell, "p", 21900, 1800, 22190, 19000)
    rect(cell, "psdm", 21400, left["box"].bottom, 21900, left["box"].top)

    # SENSE RESISTORS
    dummies = [res_high_po(cell, CMFB_RES_X + i * CMFB_RES_PITCH, CMFB_RES_Y, 0.5, CMFB_SEGMENT, 1)
               for i in (0, 17)]
    plus = res_high_po(cell, CMFB_RES_X + CMFB_RES_PITCH, CMFB_RES_Y, 0.5, 150, 8)
    minus = res_high_po(cell, CMFB_RES_X + 9 * CMFB_RES_PITCH, CMFB_RES_Y, 0.5, 150, 8)
    joint = plus["b"] + minus["a"]
    rect(cell, "met1", joint.left, joint.bottom, joint.right, joint.top)
    for dummy in dummies:
        head = dummy["a"]
        rect(cell, "met1", head.left, 0, head.right, dummy["b"].top)

    # SENSE CAPACITORS
    caps = [mim_cap(cell, CMFB_CAP_X + i * CMFB_CAP_PITCH, CMFB_CAP_Y, 7, 7) for i in (0, 1)]
    # The two bottom plates would end 40 nm apart, so one met3 plate covers both.
    fill(cell, "met3", caps[0]["met3"] + caps[1]["met3"])

    # Top plates come down in met4 to islands kept 1.34 um from the capm (capm.11 in Magic).
    islands = (CMFB_PINS["outp"], 18500)
    for x, cap in zip(islands, caps):
        stack = via_stack(cell, x, CMFB_ISLAND_Y, "met2", "met4")
        rect(cell, "met4", stack["met4"].left, CMFB_ISLAND_Y, stack["met4"].right,
             cap["top"].bottom + 300)

    # OUTPUT AND VOCM LANES
    pads = {}
    for net in ("outp", "outn"):
        x = CMFB_PINS[net]
        pads[net] = rect(cell, "met2", x - 500, 0, x + 500, 2500)
        rect(cell, "met2", x - 250, 0, x + 250, CMFB_ISLAND_Y + 185)
    rect(cell, "met2", islands[1] - 140, CMFB_ISLAND_Y - 185, CMFB_PINS["outn"] + 250,
         CMFB_ISLAND_Y + 185)
    via_stack(cell, CMFB_PINS["outp"], 4080)
    via_stack(cell, CMFB_PINS["outn"], 4080)

    via_stack(cell, CMFB_VOCM_X, 4080)
    rect(cell, "met2", CMFB_VOCM_X - 250, 3920, CMFB_VOCM_X + 250, CMFB_ISLAND_Y + 185)
    via_stack(cell, CMFB_VOCM_X, CMFB_ISLAND_Y, "met2", "met3", 2)
    rect(cell, "met3", CMFB_VOCM_X - 365, CMFB_ISLAND_Y - 165, CMFB_VOCM_X + 365, CMFB_CAP_Y - 100)
    via_stack(cell, CMFB_VOCM_X, CMFB_VOCM_Y, "met2", "met3", 2)
    via_stack(cell, 22000, CMFB_VOCM_Y, "met2", "met3", 2)
    rect(cell, "met3", CMFB_VOCM_X, CMFB_VOCM_Y - 165, 22000, CMFB_VOCM_Y + 165)

    # PINS UNDER THE ARRAY
    for net, (y, x, top) in CMFB_TRACKS.items():
        start = CMFB_PINS[net]
        pads[net] = rect(cell, "met2", start - 500, 0, start + 500, y + 185)
        via_stack(cell, start, y, "met2", "met3", 2)
        rect(cell, "met3", start, y - 165, x + 165, y + 165)
        rect(cell, "met3", x - 165, y - 165, x + 165, top + 165)

    # TAIL AND START-UP PULL-DOWNS
    tail = mos_row(cell, CMFB_ROW_X, CMFB_TAIL_Y, "nfet_01v8", 4, 1, ["vss"] + ["nb"] * 5 + ["tcm"],
                   ["vss", "vss", "tcm", "vss", "tcm", "vss", "tcm", "tcm"],
                   {"nb": "bottom", "vss": "top", "tcm": "top"})
    stretch_columns(cell, tail, (0, 1, 3, 5), RAIL)
    gate_via(cell, tail, 1, "met2", -40)
    pads["nb"] = rect(cell, "met2", CMFB_PINS["nb"] - 500, 0, CMFB_PINS["nb"] + 500,
                      CMFB_TAIL_Y - 155)
    track(cell, tail, (2, 4, 6, 7), 6500)

    pull = mos_row(cell, 33380, CMFB_TAIL_Y, "nfet_01v8", 4, 0.15, ["st", "st"],
                   ["o1p", "vss", "o1n"], {"st": "top"})
    stretch_columns(cell, pull, (1,), RAIL)
    for net, index in (("o1p", 0), ("o1n", 2)):
        x = CMFB_PINS[net]
        pads[net] = rect(cell, "met2", x - 500, 0, x + 500, 4660)
        via_stack(cell, column(pull, index), 4500)
        if x != column(pull, index):
            rect(cell, "met2", x, 4340, column(pull, index), 4660)
    gate_via(cell, pull, 0, "met2", 40)

    enable = mos_row(cell, 37100, CMFB_TAIL_Y, "nfet_01v8", 0.5, 0.15, ["en_b"], ["vss", "st"],
                     {"en_b": "bottom"})
    source = enable["columns"][0]["met1"]
    rect(cell, "met1", 36700, source.bottom, source.right, source.top)
    rect(cell, "met1", 36700, RAIL - 100, 36930, source.top)
    gate_via(cell, enable, 0, "met2", -40)
    pads["en_b"] = rect(cell, "met2", CMFB_PINS["en_b"] - 500, 0, CMFB_PINS["en_b"] + 500,
                        CMFB_TAIL_Y - 155)
    drain = via_stack(cell, column(enable, 1), 3750)["met2"]
    rect(cell, "met2", drain.left, drain.bottom, drain.right, CMFB_ST_Y + 160)

    # Start-up line
    rect(cell, "met2", pull["fingers"][0]["x"] - 130, CMFB_ST_Y - 160, CMFB_ST_X + 140,
         CMFB_ST_Y + 160)
    via_stack(cell, CMFB_ST_X, CMFB_ST_Y, "met2", "met3")

    # ERROR AMPLIFIER PAIR
    sense, ref = "vocm", "vcm"
    halves = [sense, ref, ref, sense, sense, ref, ref, sense]  # pairs of fingers on one drain
    gates = ["tcm"] + [gate for gate in halves for _ in (0, 1)] + ["tcm"]
    columns = ["tcm", "tcm"]
    for gate in halves:
        columns += ["vctrl" if gate == sense else "dcm", "tcm"]
    columns += ["tcm"]
    pair = mos_row(cell, CMFB_ROW_X, CMFB_PAIR_Y, "nfet_01v8_lvt", 10, 0.5, gates, columns,
                   {sense: "bottom", ref: "top", "tcm": "bottom"})
    for index in (1, 8, 9, 16):
        gate_via(cell, pair, index, "met2", -40)
    gate_via(cell, pair, 3, "met3", 40)
    for net, y in (("vctrl", 11000), ("tcm", 14000), ("dcm", 17000)):
        track(cell, pair, [i for i, name in enumerate(columns) if name == net], y)

    # Detector
    detect = mos_row(cell, 38000, CMFB_PAIR_Y, "nfet_01v8", 1, 1, ["vocm"], ["vss", "st"],
                     {"vocm": "bottom"})
    line = gate_via(cell, detect, 0, "met2", -40)["met2"]
    rect(cell, "met2", 22000, line.bottom, line.right, line.top)
    stretch_columns(cell, detect, (0,), RAIL)
    drain = via_stack(cell, column(detect, 1), 9500)["met2"]
    rect(cell, "met2", drain.left, drain.bottom, CMFB_ST_X + 140, drain.top)
    via_stack(cell, CMFB_ST_X, 9500, "met2", "met3")

    # LOADS AND PULL-UPS
    ctrl = "vctrl"
    load = mos_row(cell, CMFB_ROW_X, CMFB_LOAD_Y, "pfet_01v8_lvt", 9.25, 1,
                   [ctrl, ctrl, "dcm", "dcm", ctrl, ctrl, "dcm", "dcm"],
                   [ctrl, ctrl, "vdd", "dcm", "vdd", ctrl, "vdd", "dcm", "dcm"],
                   {ctrl: "top", "dcm": "bottom"})
    diode_tie(cell, load, 1, "top")
    diode_tie(cell, load, 7, "bottom")
    stretch_columns(cell, load, (2, 4, 6), CMFB_HEIGHT - RAIL)

    off = mos_row(cell, 34000, CMFB_LOAD_Y, "pfet_01v8", 1, 0.15, ["en"], ["vdd", "vctrl"],
                  {"en": "bottom"})
    gate_via(cell, off, 0, "met3", -40)
    stretch_columns(cell, off, (0,), CMFB_HEIGHT - RAIL)

    pullup = mos_row(cell, 35500, CMFB_LOAD_Y, "pfet_01v8_lvt", 1, 4, ["pb"], ["vdd", "st"],
                     {"pb": "bottom"})
    gate_via(cell, pullup, 0, "met3", -40)
    stretch_columns(cell, pullup, (0,), CMFB_HEIGHT - RAIL)
    via_stack(cell, CMFB_ST_X, 21500, "met1", "met3")

    via_stack(cell, column(off, 1), 21500)
    load_vctrl = track(cell, load, (0, 1, 5), 21500)
    rect(cell, "met2", load_vctrl.left, load_vctrl.bottom, column(off, 1) + 130, load_vctrl.top)
    track(cell, load, (3, 7, 8), 23000)

    # INNER LANES IN MET3
    for x, low, high in ((CMFB_TCM_X, 6500, 14000), (CMFB_DCM_X, 17000, 23000),
                         (CMFB_ST_X, CMFB_ST_Y, 21500)):
        rect(cell, "met3", x - 165, low - 165, x + 165, high + 165)
    vctrl_x = CMFB_TRACKS["vctrl"][1]
    for x, y in ((vctrl_x, 11000), (vctrl_x, 21500), (CMFB_TCM_X, 6500), (CMFB_TCM_X, 14000),
                 (CMFB_DCM_X, 17000), (CMFB_DCM_X, 23000)):
        via_stack(cell, x, y, "met2", "met3")

    for net, box in pads.items():
        pin(cell, "met2", box, net)
    return cell, pads


# TRIM DAC AND BIAS
DAC_WIDTH = 74500
DAC_HEIGHT = 112500

# Lower device rows
DAC_NFET_Y = 3000
DAC_PFET_Y = 4700
DAC_VDD_BUS_Y = 8900  # 600 high, over its n-tap

# Trim DAC array
DAC_ARRAY_X = 2000
DAC_ARRAY_Y = 31200
DAC_ROW_PITCH = 4700
DAC_DUMMY_PITCH = 2400
DAC_TRACK_PITCH = 600

# Common centroid plan of the lower eight rows, five two-finger units a row. The upper
# eight rows are the same turned about the centre, with the half-step finger where the
# one unit of bit 0 sits. Symbols: bit number, d for the bias diode, h for the half step.
DAC_PLAN = [
    "54d35",
    "d5254",
    "534d5",
    "4d515",
    "55d43",
    "425d5",
    "5d435",
    "5d045",
]
DAC_NETS = {"d": "pbd", "h": "sh", **{str(bit): f"s{bit}" for bit in range(6)}}

# Channel buses in met3 right of the array. Each turns left onto its lower track, the
# leftmost bus highest, so that no bus crosses another.
DAC_BUS_X = {net: 67200 + 900 * i for i, net in enumerate(
    ["pbd", "s5", "s4", "s3", "s2", "s1", "s0", "sh"])}
DAC_TRACK_Y = {"o1p": 10000, "o1n": 11000, "sh": 12000, "s0": 13000, "s1": 14000, "s2": 15000,
               "s3": 16000, "s4": 17000, "s5": 18000, "pbd": 19000, "en": 20000, "pb": 21000,
               "nb": 22000}

DAC_PADS = {"pb": 3600, "nb": 16665, "en_b": 19900, "ibias": 22900, "en": 25900,
            **{f"trim{bit}": 28900 + 5000 * bit for bit in range(6)},
            "trim_half": 58900, "o1n": 64500, "o1p": 67500}
DAC_SLICE_X = 28400
DAC_SLICE_PITCH = 5000


def stub(cell, x, y, net, landings, bottom="met1"):
    """A contact at (x, y) taken in met2 to the lower met3 track of net."""
    via_stack(cell, x, y, bottom, "met2")
    vertical(cell, "met2", x, y, DAC_TRACK_Y[net], 260)
    via_stack(cell, x, DAC_TRACK_Y[net], "met2", "met3")
    landings.setdefault(net, []).append(x)


def to_rail(cell, x, y):
    vertical(cell, "met1", x, y, RAIL - 100, 230)


def to_vdd_bus(cell, x, y):
    vertical(cell, "met1", x, y, DAC_VDD_BUS_Y, 230)


def inverter(cell, x, gate, output, input_x):
    """nfet W=0.5 under pfet W=1, the output column on the side away from input_x."""
    flip = input_x > x
    columns = [output, "vss"] if flip else ["vss", output]
    low = mos_row(cell, x, DAC_NFET_Y, "nfet_01v8", 0.5, 0.15, [gate], columns, {gate: "top"})
    columns = [output, "vdd"] if flip else ["vdd", output]
    high = mos_row(cell, x, DAC_PFET_Y, "pfet_01v8", 1, 0.15, [gate], columns, {gate: "bottom"})
    supply, out = (1, 0) if flip else (0, 1)

    # Gate and input
    centre = low["fingers"][0]["x"]
    vertical(cell, "li1", centre, low["fingers"][0]["li1"].bottom,
             high["fingers"][0]["li1"].top, 170)
    # The two head contacts sit closer than npc.2 allows, so one npc covers both.
    rect(cell, "npc", centre - 185, DAC_NFET_Y + 590, centre + 185, DAC_PFET_Y - 135)
    horizontal(cell, "li1", centre, input_x, DAC_NFET_Y + 775, 170)
    via_stack(cell, input_x, DAC_NFET_Y + 775, "li1", "met2")

    # Supplies and output
    to_rail(cell, column(low, supply), DAC_NFET_Y)
    to_vdd_bus(cell, column(high, supply), DAC_PFET_Y + 1000)
    vertical(cell, "met1", column(low, out), DAC_NFET_Y, DAC_PFET_Y + 1000, 230)
    return low, high


def array_rows():
    return DAC_PLAN + ["".join(reversed(line)).replace("0", "h") for line in reversed(DAC_PLAN)]


def unit_columns(units):
    return [net for unit in units for net in (DAC_NETS[unit], "vdd")]


def array_row(cell, base, units, highest):
    """Unit pairs between end dummies, the vdd bus and n-tap below, drain tracks above."""
    diff_y = base + 600
    sides = {"pbd": "top", "vdd": "top"}
    pieces = []
    if "h" in units:
        # The lone half-step finger ends its diff strip, because a drain column between
        # two fingers would need a second sh finger.
        split = units.index("h")
        pieces.append(mos_row(cell, DAC_ARRAY_X, diff_y, "pfet_01v8", 1, 5,
                              ["vdd"] + ["pbd"] * (2 * split + 1),
                              ["vdd", "vdd"] + unit_columns(units[:split]) + ["sh"], sides))
        rest = units[split + 1:]
        pieces.append(mos_row(cell, pieces[0]["diff"].right + 270, diff_y, "pfet_01v8", 1, 5,
                              ["vdd"] + ["pbd"] * (2 * len(rest)) + ["vdd"],
                              ["vdd", "vdd"] + unit_columns(rest) + ["vdd"], sides))
        rect(cell, "psdm", pieces[0]["diff"].right, diff_y - 125, pieces[1]["diff"].left,
             diff_y + 1125)
    else:
        pieces.append(mos_row(cell, DAC_ARRAY_X, diff_y, "pfet_01v8", 1, 5,
                              ["vdd"] + ["pbd"] * (2 * len(units)) + ["vdd"],
                              ["vdd", "vdd"] + unit_columns(units) + ["vdd"], sides))
    right = pieces[-1]["diff"].right
    horizontal(cell, "met1", 500, right, base + 200, 400)
    tap_strip(cell, "n", DAC_ARRAY_X, base + 5, right, base + 295)

    # Drains and gates
    nets = {entry["net"] for piece in pieces for entry in piece["columns"]}
    order = ["pbd"] + sorted(nets - {"vdd", "pbd"}, reverse=True)
    tracks = {net: base + 2500 + DAC_TRACK_PITCH * i for i, net in enumerate(order)}
    starts = {}
    for piece in pieces:
        for entry in piece["columns"]:
            net, x = entry["net"], entry["x"]
            if net == "vdd":
                vertical(cell, "met1", x, diff_y, base + 200, 230)
                continue
            vertical(cell, "met1", x, diff_y + 1000, tracks[net], 230)
            via_stack(cell, x, tracks[net], "met1", "met2")
            starts[net] = min(starts.get(net, x), x)
        finger = piece["fingers"][1]
        pad = gate_contact(cell, finger)
        vertical(cell, "met1", finger["x"], pad.bottom, tracks["pbd"], 230)
        via_stack(cell, finger["x"], tracks["pbd"], "met1", "met2")
        starts["pbd"] = min(starts.get("pbd", finger["x"]), finger["x"])

    # Tracks to the channel
    for net, y in tracks.items():
        horizontal(cell, "met2", starts[net] - 130, DAC_BUS_X[net] + 140, y, 300)
        via_stack(cell, DAC_BUS_X[net], y, "met2", "met3")
        highest[net] = max(highest.get(net, 0), y)


def dummy_row(cell, base, top=False):
    diff_y = base + 600
    row = mos_row(cell, DAC_ARRAY_X, diff_y, "pfet_01v8", 1, 5, ["vdd"] * 12, ["vdd"] * 13,
                  {"vdd": "top"})
    heads = [finger["li1"] for finger in row["fingers"]]
    rect(cell, "li1", heads[0].left, heads[0].bottom, heads[-1].right, heads[0].top)
    horizontal(cell, "met1", 500, row["diff"].right, base + 200, 400)
    tap_strip(cell, "n", DAC_ARRAY_X, base + 5, row["diff"].right, base + 295)
    end = DAC_HEIGHT - RAIL + 100 if top else diff_y
    for entry in row["columns"]:
        vertical(cell, "met1", entry["x"], base + 200, end, 230)


def draw_array(cell):
    highest = {}
    dummy_row(cell, DAC_ARRAY_Y)
    for i, units in enumerate(array_rows()):
        array_row(cell, DAC_ARRAY_Y + DAC_DUMMY_PITCH + DAC_ROW_PITCH * i, units, highest)
    dummy_row(cell, DAC_ARRAY_Y + DAC_DUMMY_PITCH + DAC_ROW_PITCH * len(DAC_PLAN) * 2, top=True)

    # Channel buses
    for net, x in DAC_BUS_X.items():
        vertical(cell, "met3", x, DAC_TRACK_Y[net] - 200, highest[net] + 365, 400)


def draw_bias(cell, landings):
    load_switch = mos_row(cell, 3000, DAC_NFET_Y, "nfet_01v8", 2, 0.15, ["en", "en"],
                          ["pb", "pbr", "pb"], {"en": "top"})
    dac_switch = mos_row(cell, 4900, DAC_NFET_Y, "nfet_01v8", 2, 0.15, ["en"], ["pbd", "pdr"],
                         {"en": "top"})
    # XMnd, XMnp and XMref in one row, each end dummy tied to the drain beside it
    mirror = mos_row(cell, 6200, DAC_NFET_Y, "nfet_01v8", 4, 1, ["pdr"] + ["nb"] * 7,
                     ["pdr", "pdr", "vss", "pbr", "vss", "pbr", "vss", "nb", "nb"],
                     {"pdr": "top", "nb": "top"})
    ref_off = mos_row(cell, 17600, DAC_NFET_Y, "nfet_01v8", 1, 0.15, ["en_b"], ["nb", "vss"],
                      {"en_b": "bottom"})
    dump = mos_row(cell, 18800, DAC_NFET_Y, "nfet_01v8", 2, 0.15, ["en_b"], ["vss", "ibias"],
                   {"en_b": "bottom"})
    ref_switch = mos_row(cell, 20600, DAC_NFET_Y, "nfet_01v8", 2, 0.15, ["en", "en"],
                         ["ibias", "nb", "ibias"], {"en": "top"})
    enable_low, enable_high = inverter(cell, 24500, "en", "en_b", DAC_PADS["en"])
    off = mos_row(cell, 26500, DAC_PFET_Y, "pfet_01v8", 1, 0.15, ["en", "en"],
                  ["pb", "vdd", "pbd"], {"en": "bottom"})
    load = mos_row(cell, 3000, 9800, "pfet_01v8_lvt", 20, 4, ["vdd"] + ["pb"] * 4 + ["vdd"],
                   ["vdd", "vdd", "pb", "vdd", "pb", "vdd", "vdd"], {"vdd": "top", "pb": "top"})

    # One nsdm over the switch row, whose gaps are narrower than nsdm.1 allows
    rect(cell, "nsdm", 2875, DAC_NFET_Y - 125, 21895, DAC_NFET_Y + 2125)

    # Supplies
    for x in [column(mirror, i) for i in (2, 4, 6)] + [column(ref_off, 1), column(dump, 0)]:
        to_rail(cell, x, DAC_NFET_Y)
    for i in (0, 1, 3, 5, 6):
        to_vdd_bus(cell, column(load, i), 9800)
    to_vdd_bus(cell, column(off, 1), DAC_PFET_Y + 1000)

    # Mirror diode
    strap = mirror["straps"][("nb", "top")]
    rect(cell, "li1", strap.right - 35, strap.bottom, mirror["fingers"][7]["li1"].left + 35,
         strap.top)
    vertical(cell, "li1", column(mirror, 7), DAC_NFET_Y + 3800, strap.top, 170)

    # Drains below the heads
    horizontal(cell, "met1", column(dac_switch, 1) - 115, column(mirror, 1) + 115,
               DAC_NFET_Y + 500, 400)
    horizontal(cell, "met1", column(mirror, 7) - 115, column(ref_off, 0) + 115,
               DAC_NFET_Y + 500, 400)
    for x in (column(load_switch, 0), column(load_switch, 2), column(dump, 1),
              column(ref_switch, 0), column(ref_switch, 2)):
        vertical(cell, "met1", x, DAC_NFET_Y, 2200, 230)
    horizontal(cell, "met1", column(load_switch, 0) - 115, column(load_switch, 2) + 115,
               2325, 250)
    horizontal(cell, "met1", column(dump, 1) - 115, DAC_PADS["ibias"] + 130, 2325, 250)

    # Drains above the heads
    for x in (column(load_switch, 1), column(ref_switch, 1)):
        vertical(cell, "met1", x, DAC_NFET_Y + 2000, 7800, 230)
    for i in (3, 5, 8):
        vertical(cell, "met1", column(mirror, i), DAC_NFET_Y + 4000, 7800, 230)
    horizontal(cell, "met1", column(load_switch, 1) - 115, column(mirror, 5) + 115, 7650, 300)
    horizontal(cell, "met1", column(mirror, 8) - 115, column(ref_switch, 1) + 115, 7650, 300)

    # Enable gates
    horizontal(cell, "li1", load_switch["fingers"][0]["x"], dac_switch["fingers"][0]["x"],
               5275, 170)
    stub(cell, 4435, 5275, "en", landings, "li1")
    horizontal(cell, "li1", ref_switch["fingers"][0]["x"], 22185, 5275, 170)
    stub(cell, 22100, 5275, "en", landings, "li1")
    horizontal(cell, "li1", enable_high["fingers"][0]["x"], off["fingers"][0]["x"],
               DAC_PFET_Y - 320, 170)
    horizontal(cell, "li1", ref_off["fingers"][0]["x"], column(enable_low, 0), DAC_NFET_Y - 275,
               170)
    vertical(cell, "li1", column(enable_low, 0), DAC_NFET_Y - 360, DAC_NFET_Y + 200, 170)
    vertical(cell, "li1", DAC_PADS["en_b"], DAC_NFET_Y - 360, DAC_NFET_Y + 590, 170)

    # Load diode
    finger = load["fingers"][2]
    pad = gate_contact(cell, finger)
    vertical(cell, "met1", finger["x"], pad.bottom, 30800, 230)
    vertical(cell, "met1", column(load, 2), 29800, 30800, 230)
    horizontal(cell, "met1", column(load, 2) - 115, finger["x"] + 115, 30650, 300)
    for i in (2, 4):
        via_stack(cell, column(load, i), DAC_TRACK_Y["pb"], "met1", "met3")
        landings["pb"].append(column(load, i))

    # Other lower tracks
    stub(cell, column(dac_switch, 0), DAC_NFET_Y + 1000, "pbd", landings)
    stub(cell, column(off, 2), DAC_PFET_Y + 500, "pbd", landings)
    stub(cell, column(off, 0), DAC_PFET_Y + 500, "pb", landings)

    # Pad lines
    for net, y, layer in (("pb", 2325, "met1"), ("nb", DAC_NFET_Y + 500, "met1"),
                          ("en_b", DAC_NFET_Y + 500, "li1"), ("ibias", 2325, "met1")):
        via_stack(cell, DAC_PADS[net], y, layer, "met2")
        vertical(cell, "met2", DAC_PADS[net], RAIL, y + 160, 300)
    for net in ("pb", "en", "nb"):
        vertical(cell, "met2", DAC_PADS[net], RAIL, DAC_TRACK_Y[net], 300)
        via_stack(cell, DAC_PADS[net], DAC_TRACK_Y[net], "met2", "met3")
        landings[net].append(DAC_PADS[net])


def draw_boost(cell, landings):
    """XMinj: five pbd fingers as the DAC units, between the lower tracks and the array."""
    y = 24000
    boost = mos_row(cell, 29900, y, "pfet_01v8", 1, 5, ["vdd"] + ["pbd"] * 5 + ["nb"],
                    ["vdd", "vdd", "nb", "vdd", "nb", "vdd", "nb", "nb"],
                    {"pbd": "bottom", "vdd": "top", "nb": "top"})

    # Sources up to the dummy row's vdd bus
    for i in (0, 1, 3, 5):
        vertical(cell, "met1", column(boost, i), y + 500, DAC_ARRAY_Y + 200, 230)

    # Drains to the nb track
    drains = [column(boost, i) for i in (2, 4, 6, 7)]
    for x in drains[1:]:
        via_stack(cell, x, y + 500, "met1", "met2")
    horizontal(cell, "met2", drains[0], drains[-1], y + 500, 300)
    stub(cell, drains[0], y + 500, "nb", landings)

    strap = boost["straps"][("pbd", "bottom")]
    stub(cell, strap.left + 200, strap.center().y, "pbd", landings, "li1")


def draw_slice(cell, x, name, landings):
    """Code inverter and switch pair of one bit."""
    source = "sh" if name == "trim_half" else f"s{name[4:]}"
    width = 2 if name in ("trim4", "trim5") else 1
    inverse, direct = "o1n", "o1p"
    low, high = inverter(cell, x + 1500, name, f"{name}_b", x + 500)
    first = mos_row(cell, x + 2800, DAC_PFET_Y, "pfet_01v8", width, 0.15, [f"{name}_b"],
                    [inverse, source], {f"{name}_b": "bottom"})
    second = mos_row(cell, x + 3800, DAC_PFET_Y, "pfet_01v8", width, 0.15, [name],
                     [source, direct], {name: "bottom"})
    rect(cell, "psdm", x + 1375, DAC_PFET_Y - 125, x + 4655, DAC_PFET_Y + 1000 * width + 125)

    # Inverse gate
    horizontal(cell, "li1", x + 2415, first["fingers"][0]["x"], DAC_PFET_Y - 320, 170)
    via_stack(cell, x + 2500, DAC_PFET_Y - 320, "li1", "met1")
    horizontal(cell, "met1", column(high, 1) - 115, x + 2615, DAC_PFET_Y - 320, 290)

    # Direct gate
    horizontal(cell, "li1", second["fingers"][0]["x"], x + 4885, DAC_PFET_Y - 320, 170)
    via_stack(cell, x + 4800, DAC_PFET_Y - 320, "li1", "met2")
    vertical(cell, "met2", x + 500, RAIL, 4250, 300)
    horizontal(cell, "met2", x + 350, x + 4930, 4100, 300)

    # Source and outputs
    rect(cell, "met1", column(first, 1) - 115, DAC_PFET_Y, column(second, 0) + 115,
         DAC_PFET_Y + 1000 * width)
    stub(cell, (column(first, 1) + column(second, 0)) // 2, DAC_PFET_Y + 500, source, landings)
    stub(cell, column(first, 0), DAC_PFET_Y + 500, inverse, landings)
    stub(cell, column(second, 1), DAC_PFET_Y + 500, direct, landings)


def draw_dac_bias(layout):
    cell = block_cell(layout, "dac_bias", DAC_WIDTH, DAC_HEIGHT)

    # Rails, wells and taps
    tap_strip(cell, "p", 500, 855, DAC_WIDTH - 500, 1145)
    tap_strip(cell, "n", 2000, DAC_HEIGHT - 1145, DAC_WIDTH - 1000, DAC_HEIGHT - 855)
    tap_strip(cell, "n", 2000, DAC_VDD_BUS_Y - 145, DAC_WIDTH - 3000, DAC_VDD_BUS_Y + 145)
    tap_strip(cell, "n", 855, DAC_VDD_BUS_Y + 600, 1145, DAC_HEIGHT - 1500)
    horizontal(cell, "met1", 500, DAC_WIDTH - 2500, DAC_VDD_BUS_Y, 600)
    vertical(cell, "met1", 1000, DAC_VDD_BUS_Y - 300, DAC_HEIGHT - RAIL, 1000)
    rect(cell, "nwell", 500, 8200, DAC_WIDTH - 500, DAC_HEIGHT - 500)
    rect(cell, "nwell", 24320, DAC_PFET_Y - 180, DAC_WIDTH - 500, 8200)

    # Devices
    landings = {"pb": [], "en": [], "nb": []}
    draw_array(cell)
    draw_bias(cell, landings)
    draw_boost(cell, landings)
    for i, name in enumerate([f"trim{bit}" for bit in range(6)] + ["trim_half"]):
        draw_slice(cell, DAC_SLICE_X + DAC_SLICE_PITCH * i, name, landings)

    # Lower tracks
    for net in ("o1n", "o1p"):
        vertical(cell, "met2", DAC_PADS[net], RAIL, DAC_TRACK_Y[net], 300)
        via_stack(cell, DAC_PADS[net], DAC_TRACK_Y[net], "met2", "met3")
        landings[net].append(DAC_PADS[net])
    for net, xs in landings.items():
        horizontal(cell, "met3", min(xs) - 200, DAC_BUS_X.get(net, max(xs)) + 200,
                   DAC_TRACK_Y[net], 400)

    # Signal pads
    pins = {}
    for name, x in DAC_PADS.items():
        pins[name] = rect(cell, "met2", x - 500, 0, x + 500, 3000)
        pin(cell, "met2", pins[name], name)
    return cell, pins


# CORE
# Blocks side by side on one vss rail. Each brings its ports down to its lower edge in met2,
# and a channel of met3 tracks below joins the nets that two or three blocks share.
CORE_GAP = 3000
CORE_STRAP = 2000
CORE_TRACK = 800
CORE_TRACK_PITCH = 1600
CORE_CHANNEL_TOP = -1500
CORE_SHARED = ["o1p", "o1n", "nb", "pb", "vctrl", "outp", "outn", "en", "en_b"]
CORE_PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "en", "trim0", "trim1", "trim2",
              "trim3", "trim4", "trim5", "trim_half"]


def draw_core(layout):
    top = layout.create_cell("vga_core")
    blocks = []
    x = 0
    for draw in (draw_dac_bias, draw_ota, draw_cmfb):
        cell, pins = draw(layout)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, 0)))
        blocks.append((x, x + box.width(), box.height(), pins))
        x += box.width() + CORE_GAP
    width = x - CORE_GAP
    height = max(block[2] for block in blocks)

    # SUPPLY RAILS
    vss = rect(top, "met1", 0, 0, width, RAIL)
    pin(top, "met1", vss, "vss")
    for (left, right, tall, _), (next_left, _, next_tall, _) in zip(blocks, blocks[1:]):
        strap = right + (CORE_GAP - CORE_STRAP) // 2
        rect(top, "met1", strap, min(tall, next_tall) - RAIL, strap + CORE_STRAP, height)
        rect(top, "met1", right, tall - RAIL, strap + CORE_STRAP, tall)
        rect(top, "met1", strap, next_tall - RAIL, next_left, next_tall)
    for left, right, tall, _ in blocks:
        if tall < height:
            rect(top, "met1", left, height - RAIL, right, height)
    vdd = rect(top, "met1", 0, height - RAIL, width, height)
    pin(top, "met1", vdd, "vdd")

    # PORT DROPS AND CHANNEL
    drops = {}
    for left, _, _, pins in blocks:
        for net, box in pins.items():
            drops.setdefault(net, []).append(left + box.center().x)
    tracks = {net: CORE_CHANNEL_TOP - i * CORE_TRACK_PITCH for i, net in enumerate(CORE_SHARED)}
    bottom = CORE_CHANNEL_TOP - len(CORE_SHARED) * CORE_TRACK_PITCH
    for net, xs in drops.items():
        end = tracks.get(net, bottom)
        for cx in xs:
            rect(top, "met2", cx - 500, end - 500, cx + 500, 1000)
        if net in tracks:
            rect(top, "met3", min(xs) - 500, end - CORE_TRACK // 2, max(xs) + 500,
                 end + CORE_TRACK // 2)
            for cx in xs:
                via_stack(top, cx, end, "met2", "met3")
        if net in CORE_PORTS:
            cx = min(xs)
            pin(top, "met2", db.Box(cx - 500, end - 500, cx + 500, end + 1500), net)
    return top


if __name__ == "__main__":
    write_gds(draw_core)
