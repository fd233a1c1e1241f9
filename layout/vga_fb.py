import klayout.db as db

from devices import (block_cell, column, fill, gate_bar, bar_via, grow, horizontal, mim_cap,
                     mos_row, pin, rect, res_high_po, tap_strip, vertical, via_stack, write_gds)

WIDTH = 193000
HEIGHT = 72000
WIRE = 300
LANE = 400
JOINT = 500
TRACK = 600
TAP_LANE = 600

# RESISTOR ARRAY
# Twenty units between two dummies, the sides alternating: p units on even positions, n units on
# odd ones, each side's string centred on its own input unit (p at 10, n at 9).
ARRAY_X = 1500
ARRAY_Y = 3000
ARRAY_PITCH = 3600
UNIT_W = 3
UNIT_L = 21.8
UNIT_TOP = ARRAY_Y + 25960

# Unit at each position: bottom head net, top head net
UNITS = {
    0: ("cp", "calmid"), 1: ("fn8", "fn7"), 2: ("outp", "fp1"), 3: ("fn6", "fn7"),
    4: ("fp2", "fp1"), 5: ("fn6", "fn5"), 6: ("fp2", "fp3"), 7: ("fn4", "fn5"),
    8: ("fp4", "fp3"), 9: ("an", "vinn"), 10: ("ap", "vinp"), 11: ("fn4", "fn3"),
    12: ("fp4", "fp5"), 13: ("fn2", "fn3"), 14: ("fp6", "fp5"), 15: ("fn2", "fn1"),
    16: ("fp6", "fp7"), 17: ("outn", "fn1"), 18: ("fp8", "fp7"), 19: ("cn", "calmid"),
}

# Levels in a head, from its outer edge: exits, p joints, n joints
EXIT, P_LEVEL, N_LEVEL = 400, 1080, 1760

# CHANNEL
# One met2 track a net between the array and the caps; met3 lanes come up to it from below.
CHANNEL_Y = 34000
CHANNEL_PITCH = 800
CHANNEL = ["calmid", "cp", "cn", "outn", "fp1", "fn1", "fp2", "fn2", "fp4", "fn4", "fp8", "fn8"]

# INPUT PATHS
# The wiring of the input path counts eight times against that of the string, so the inputs
# and the input-switch taps run in wide met4 with via arrays. Rows: unit position, y range.
VIN_TRACKS = {"vinn": (9, 29200, 31000), "vinp": (10, 31500, 33500)}
TAP_TRACKS = {"an": (9, 5000, 7000), "ap": (10, 2400, 4400)}

# LEAD CAPACITORS
CAP_Y = 45000
CAP_GAP = 3000
CAPS = [("1", 21.05), ("2", 19.85), ("4", 14), ("8", 14)]
CAP_X = {"p": 1000, "n": 89000}
ISLAND = {"fp1": 4000, "fp2": 31000, "fp4": 54000, "fp8": 76000,
          "fn1": 92000, "fn2": 127000, "fn4": 142500, "fn8": 159000}
OUTN_RISER = 112000

# SWITCHES
BAND_X = 84000
SLOT_GAP = 1000
N_Y = 7200
P_Y = 21000
N_TAP_Y, N_X_Y = 17500, 9000
P_TAP_Y, P_X_Y = 25500, 22500
SUB_TAP_Y = 19900
WELL_TAP_Y = 32200
VDD_LINE = (32000, 32900)

# Units a switch, tap net, N gate, P gate
SWITCHES = [(8, "a", "cal_b", "cal_d"), (2, "c", "cal_d", "cal_b"), (8, "f1", "g0_d", "g0_b"),
            (4, "f2", "g6_d", "g6_b"), (2, "f4", "g12_d", "g12_b"), (1, "f8", "g18_d", "g18_b")]
N_TRACKS = {"cal_b": 2600, "cal_d": 3300, "g0_d": 4000, "g6_d": 4700, "g12_d": 5400,
            "g18_d": 6100}
P_TRACKS = {"cal_d": 28000, "cal_b": 28700, "g0_b": 29400, "g6_b": 30100, "g12_b": 30800,
            "g18_b": 31500}

# DRIVERS
DRIVER_X = 166500
DRIVER_PITCH = 2500
CONTROLS = [("cal", "cal", 10000), ("g_sel0", "g0", 11000), ("g_sel1", "g6", 12000),
            ("g_sel2", "g12", 13000), ("g_sel3", "g18", 14000)]
LINK_Y = 16000


def centre(position):
    return ARRAY_X + (position + 1) * ARRAY_PITCH + 1500


def level(head, offset):
    return ARRAY_Y + offset if head == "bottom" else UNIT_TOP - offset


def track(net):
    return CHANNEL_Y + CHANNEL_PITCH * CHANNEL.index(net)


def lane(cell, x, y, net, bottom="met1", ends=None, width=LANE, columns=1):
    """Contact at (x, y) and a met3 lane up to the net's channel track."""
    via_stack(cell, x, y, bottom, "met3", columns)
    via_stack(cell, x, track(net), "met2", "met3", columns)
    vertical(cell, "met3", x, y, track(net), width)
    if ends is not None:
        ends.setdefault(net, []).append(x)


# ARRAY
def draw_array(cell, ends):
    units = [res_high_po(cell, ARRAY_X + i * ARRAY_PITCH, ARRAY_Y, UNIT_W, UNIT_L)
             for i in range(22)]
    body = units[0]["body"] + units[-1]["body"]
    fill(cell, "rpm", units[0]["box"] + units[-1]["box"])
    fill(cell, "psdm", grow(body, 110))
    fill(cell, "npc", grow(body, 95))

    # Dummy units are shorted to vss so that LVS drops them.
    for dummy in (units[0], units[-1]):
        rect(cell, "met1", dummy["a"].left, 0, dummy["a"].right, dummy["b"].top)

    # Joints
    for head, index in (("bottom", 0), ("top", 1)):
        nets = {}
        for position, pair in UNITS.items():
            nets.setdefault(pair[index], []).append(position)
        for net, positions in nets.items():
            if len(positions) != 2 or net == "calmid":
                continue
            y = level(head, P_LEVEL if net.startswith("fp") else N_LEVEL)
            for position in positions:
                via_stack(cell, centre(position), y, "met1", "met2", 6)
            horizontal(cell, "met2", centre(positions[0]), centre(positions[1]), y, JOINT,
                       square=True)

    # Lanes from the head exits
    for position, offset, head, net in ((0, 0, "bottom", "cp"), (19, 0, "bottom", "cn"),
                                        (0, 900, "top", "calmid"), (19, -900, "top", "calmid")):
        lane(cell, centre(position) + offset, level(head, EXIT), net, ends=ends)
    for position, net, width in ((1, "fn8", 1000), (18, "fp8", 1000), (17, "outn", TAP_LANE)):
        lane(cell, centre(position), level("bottom", EXIT), net, ends=ends, width=width,
             columns=4)

    # Lanes from the tap joints
    for position, head, net in ((3, "top", "fp1"), (16, "top", "fn1"), (5, "bottom", "fp2"),
                                (14, "bottom", "fn2"), (11, "bottom", "fp4"),
                                (8, "bottom", "fn4")):
        y = level(head, P_LEVEL if net.startswith("fp") else N_LEVEL)
        lane(cell, centre(position), y, net, "met2", ends, TAP_LANE, 2)

    # Outputs down to their pins
    pads = {}
    x = centre(2)
    via_stack(cell, x, level("bottom", EXIT), "met1", "met3", 4)
    vertical(cell, "met3", x, 0, CAP_Y, TAP_LANE)
    pads["outp"] = db.Box(x - 500, 0, x + 500, 2000)
    x = centre(17)
    vertical(cell, "met3", x, 0, level("bottom", EXIT), TAP_LANE)
    pads["outn"] = db.Box(x - 500, 0, x + 500, 2000)
    for box in pads.values():
        fill(cell, "met3", box)

    # Inputs in met4 to the left edge
    for net, (position, low, high) in VIN_TRACKS.items():
        x = centre(position)
        stack = via_stack(cell, x, level("top", 1000), "met1", "met4", 6, 3)
        rect(cell, "met4", x - 1000, stack["met4"].bottom, x + 1000, high)
        rect(cell, "met4", 0, low, x + 1000, high)
        pads[net] = db.Box(0, low, 1000, high)

    # Input-switch taps in met4 along the bottom
    for position, low, high in TAP_TRACKS.values():
        x = centre(position)
        stack = via_stack(cell, x, level("bottom", EXIT), "met1", "met4", 6)
        rect(cell, "met4", x - 1000, min(low, stack["met4"].bottom), x + 1000, high)
    return pads


# LEAD CAPACITORS
def draw_caps(cell, ends):
    for side, left in CAP_X.items():
        x, caps = left, []
        for tap, size in CAPS:
            caps.append(mim_cap(cell, x, CAP_Y, size, size))
            net = f"f{side}{tap}"
            island = ISLAND[net]
            stack = via_stack(cell, island, track(net), "met2", "met4")
            rect(cell, "met4", stack["met4"].left, track(net), stack["met4"].right,
                 caps[-1]["top"].bottom + 300)
            ends.setdefault(net, []).append(island)
            x += round(size * 1000) + CAP_GAP
        fill(cell, "met3", caps[0]["met3"] + caps[-1]["met3"])

    # outp comes straight up from the array; outn crosses over in the channel.
    via_stack(cell, OUTN_RISER, track("outn"), "met2", "met3")
    vertical(cell, "met3", OUTN_RISER, track("outn"), CAP_Y, LANE)
    ends["outn"].append(OUTN_RISER)


# SWITCHES
def draw_switch(cell, x, units, tap, gate_n, gate_p, side, ends):
    columns = [tap if i % 2 == 0 else side for i in range(2 * units + 1)]
    p_row = mos_row(cell, x, P_Y, "pfet_01v8_lvt", 6, 0.35, [gate_p] * 2 * units, columns,
                    {gate_p: "top"})
    n_row = mos_row(cell, x + 200 * units, N_Y, "nfet_01v8_lvt", 12, 0.15, [gate_n] * 2 * units,
                    columns, {gate_n: "bottom"})
    middle = (p_row["diff"].left + p_row["diff"].right) // 2 // 5 * 5

    # Tap buses
    for row, y in ((p_row, P_TAP_Y), (n_row, N_TAP_Y)):
        xs = [entry["x"] for entry in row["columns"] if entry["net"] == tap]
        for cx in xs:
            via_stack(cell, cx, y, "met1", "met2")
        horizontal(cell, "met2", xs[0], xs[-1], y, 500, square=True)

    # The input switch takes its tap from a met4 row below; the others from the channel.
    if tap in TAP_TRACKS:
        position, low, high = TAP_TRACKS[tap]
        rect(cell, "met4", centre(position) - 1000, low, middle + 2000, high)
        via_stack(cell, middle, (low + high) // 2, "met3", "met4", 10, 3)
        rect(cell, "met3", middle - 2000, low, middle + 2000, P_TAP_Y + 250)
        for y in (P_TAP_Y, N_TAP_Y):
            via_stack(cell, middle, y, "met2", "met3", 10)
    else:
        for y in (P_TAP_Y, N_TAP_Y):
            via_stack(cell, middle, y, "met2", "met3", 2)
        vertical(cell, "met3", middle, N_TAP_Y, track(tap), TAP_LANE)
        via_stack(cell, middle, track(tap), "met2", "met3", 2)
        ends.setdefault(tap, []).append(middle)

    # Virtual ground columns
    for row, y in ((p_row, P_X_Y), (n_row, N_X_Y)):
        for entry in row["columns"]:
            if entry["net"] == side:
                via_stack(cell, entry["x"], y, "met1", "met2")

    # Gates
    bar_via(cell, gate_bar(cell, [n_row], gate_n, "bottom"), middle, N_TRACKS[gate_n], "met2")
    bar_via(cell, gate_bar(cell, [p_row], gate_p, "top"), middle, P_TRACKS[gate_p], "met2")
    return p_row, n_row, middle


def draw_switches(cell, ends, gates):
    pads = {}
    x = BAND_X
    for side, virtual in (("p", "xn"), ("n", "xp")):
        rows = []
        for units, kind, gate_n, gate_p in SWITCHES:
            tap = kind + side if kind in ("a", "c") else f"f{side}{kind[1:]}"
            p_row, n_row, middle = draw_switch(cell, x, units, tap, gate_n, gate_p, virtual,
                                               ends)
            rows += [p_row, n_row]
            gates.setdefault(("n", gate_n), []).append(middle)
            gates.setdefault(("p", gate_p), []).append(middle)
            x = p_row["diff"].right + SLOT_GAP

        # Virtual ground buses, joined at the input switch and taken down to the pin
        for y in (P_X_Y, N_X_Y):
            xs = [entry["x"] for row in rows for entry in row["columns"]
                  if entry["net"] == virtual and row["diff"].bottom < y < row["diff"].top]
            horizontal(cell, "met2", xs[0], xs[-1], y, 500, square=True)
        riser = rows[0]["diff"].right + SLOT_GAP // 2
        for y in (P_X_Y, N_X_Y):
            via_stack(cell, riser, y, "met2", "met3")
        vertical(cell, "met3", riser, 0, P_X_Y, LANE)
        pads[virtual] = fill(cell, "met3", db.Box(riser - 500, 0, riser + 500, 2000))

        # One implant and one lvtn over each side's rows, whose gaps are narrow
        p_rows, n_rows = rows[0::2], rows[1::2]
        for group, implant in ((p_rows, "psdm"), (n_rows, "nsdm")):
            diff = group[0]["diff"] + group[-1]["diff"]
            fill(cell, implant, grow(diff, 125))
            fill(cell, "lvtn", grow(diff, 180 - 290, 180))
        x += 2000 - SLOT_GAP
    return pads


# DRIVERS
def inverter(cell, x, gate, output):
    """nfet W=1 under pfet W=2, the supply column left and the output column right."""
    low = mos_row(cell, x, N_Y, "nfet_01v8", 1, 0.15, [gate], ["vss", output], {gate: "top"})
    high = mos_row(cell, x, P_Y, "pfet_01v8", 2, 0.15, [gate], ["vdd", output], {gate: "bottom"})
    middle = low["fingers"][0]["x"]
    vertical(cell, "li1", middle, low["fingers"][0]["li1"].top, high["fingers"][0]["li1"].bottom,
             170)
    vertical(cell, "met1", column(low, 0), 1500, N_Y + 500, 230)
    vertical(cell, "met1", column(high, 0), P_Y + 1000, VDD_LINE[0] + 100, 230)
    return low, high, middle


def input_contact(cell, middle, x, y, top):
    """li1 jog from the gate line left to x, away from the output column."""
    horizontal(cell, "li1", x, middle, y, 170)
    via_stack(cell, x, y, "li1", top)


def draw_drivers(cell, gates):
    pads = {}
    for index, (pin_name, stem, y) in enumerate(CONTROLS):
        x = DRIVER_X + 2 * DRIVER_PITCH * index
        first_low, _, first_gate = inverter(cell, x, pin_name, f"{stem}_b")
        second_low, _, second_gate = inverter(cell, x + DRIVER_PITCH, f"{stem}_b", f"{stem}_d")

        # Control input from the right edge
        input_contact(cell, first_gate, x - 500, y, "met2")
        horizontal(cell, "met2", x - 500, WIDTH, y, WIRE)
        pads[pin_name] = db.Box(WIDTH - 1000, y - 250, WIDTH, y + 250)
        fill(cell, "met2", pads[pin_name])

        # Inverted control to the second stage
        out_b = column(first_low, 1)
        input_contact(cell, second_gate, x + DRIVER_PITCH - 500, LINK_Y, "met1")
        horizontal(cell, "met1", out_b, x + DRIVER_PITCH - 500, LINK_Y, 230, square=True)

        # Outputs to the gate tracks
        for out, low in ((f"{stem}_b", first_low), (f"{stem}_d", second_low)):
            cx = column(low, 1)
            ys = [N_Y + 500, P_Y + 1000]
            if ("n", out) in gates:
                ys.append(N_TRACKS[out])
                via_stack(cell, cx, N_TRACKS[out], "met1", "met2")
                gates[("n", out)].append(cx)
            if ("p", out) in gates:
                ys.append(P_TRACKS[out])
                via_stack(cell, cx, P_TRACKS[out], "met1", "met2")
                gates[("p", out)].append(cx)
            vertical(cell, "met1", cx, min(ys), max(ys), 230)

    # Gate tracks
    for (kind, net), xs in gates.items():
        y = N_TRACKS[net] if kind == "n" else P_TRACKS[net]
        horizontal(cell, "met2", min(xs), max(xs), y, WIRE, square=True)

    rect(cell, "nsdm", DRIVER_X - 125, N_Y - 125, x + DRIVER_PITCH + 855, N_Y + 1125)
    rect(cell, "psdm", DRIVER_X - 125, P_Y - 125, x + DRIVER_PITCH + 855, P_Y + 2125)
    return pads


def draw_vga_fb(layout):
    cell = block_cell(layout, "vga_fb", WIDTH, HEIGHT)
    ends = {}
    gates = {}

    # SUBSTRATE AND WELL
    tap_strip(cell, "p", 500, 855, WIDTH - 500, 1145)
    band_end = DRIVER_X - 1500
    sub = tap_strip(cell, "p", BAND_X, SUB_TAP_Y, band_end, SUB_TAP_Y + 290)
    for x in (BAND_X - 700, band_end + 400):
        rect(cell, "met1", x - 300, 1500, x + 300, sub["met1"].top)
    rect(cell, "met1", BAND_X - 1000, sub["met1"].bottom, BAND_X + 100, sub["met1"].top)
    rect(cell, "met1", band_end - 100, sub["met1"].bottom, band_end + 700, sub["met1"].top)
    rect(cell, "nwell", BAND_X - 600, P_Y - 180, WIDTH - 2500, VDD_LINE[1] + 100)
    tap_strip(cell, "n", BAND_X, WELL_TAP_Y, WIDTH - 3000, WELL_TAP_Y + 290)
    rect(cell, "met1", BAND_X - 300, VDD_LINE[0], WIDTH - 500, VDD_LINE[1])
    rect(cell, "met1", WIDTH - 1500, VDD_LINE[0], WIDTH - 500, HEIGHT - 1000)

    # RESISTOR ARRAY
    pads = draw_array(cell, ends)

    # SWITCHES AND DRIVERS
    pads.update(draw_switches(cell, ends, gates))
    pads.update(draw_drivers(cell, gates))

    # LEAD CAPACITORS
    draw_caps(cell, ends)

    # CHANNEL
    for net, xs in ends.items():
        horizontal(cell, "met2", min(xs), max(xs), track(net), TRACK, square=True)

    # PINS
    for net, box in pads.items():
        layer = {"vin": "met4", "cal": "met2", "g_s": "met2"}.get(net[:3], "met3")
        pin(cell, layer, box, net)
    return cell


if __name__ == "__main__":
    write_gds(draw_vga_fb)
