from devices import (RAIL, bar_via, block_cell, column, fill, gate_bar, gate_contact, grow,
                     horizontal, mim_cap, mos_row, pin, rect, res_high_po, stretch_columns,
                     tap_strip, vertical, via_stack, write_gds)

WIDTH = 61000
HEIGHT = 39500
WIRE = 300

# Divider array: ten segments at one pitch, dummies at both ends
RES_X = 11000
RES_Y = 3500
RES_PITCH = 1600
RES_SEGMENT = 29
RES_LOWER = 29.175  # lower half 0.6% long, vcm 0.3% above VDD/2
LOWER = (2, 4, 5, 7)

# Tracks over the bottom heads, lowest first, and over the top heads
VCM_Y = RES_Y + 300
BOTTOM_Y = RES_Y + 800
JOINT_Y = RES_Y + 1300
TOP_Y = RES_Y + 1800
HEAD_TRACKS = (35000, 35800)

# Filter capacitor
CAP_X = 28500
CAP_Y = 7000
ISLAND_X = 30000
VCM_PIN_X = 27000
CAP_VSS_X = 55000

# Transistor column
NMOS_Y = 3500
PMOS_Y = 30500
INV_X = 1500
SWITCH_X = 3000
PULL_X = 6000
EN_X = 1000
EN_B_X = 2085  # over the inverter drain column
EN_B_Y = 6500
RISER_X = 9000
DRAIN_Y = 33500


def head_x(position):
    return RES_X + position * RES_PITCH + 500


def strap(cell, row, indices, y, reach=None):
    """Vias on the given columns and a met2 run through them, stretched to reach."""
    xs = [column(row, i) for i in indices]
    for x in xs:
        via_stack(cell, x, y)
    if reach is not None:
        xs.append(reach)
    horizontal(cell, "met2", min(xs), max(xs), y, WIRE, square=True)


def draw_divider(cell):
    segments = [res_high_po(cell, RES_X + i * RES_PITCH, RES_Y, 1,
                            RES_LOWER if i in LOWER else RES_SEGMENT) for i in range(10)]
    body, box = segments[0]["body"], segments[0]["box"]
    for segment in segments[1:]:
        body, box = body + segment["body"], box + segment["box"]
    fill(cell, "rpm", box)
    fill(cell, "psdm", grow(body, 110))
    fill(cell, "npc", grow(body, 95))

    # Dummy segments are shorted to vss so that LVS drops them.
    for dummy in (segments[0], segments[-1]):
        rect(cell, "met1", dummy["a"].left, 0, dummy["a"].right, dummy["b"].top)

    # Chain joints
    # The upper half sits at positions 1, 3, 6 and 8 and the lower half at 2, 4, 5 and 7, so both
    # have their centroid at 4.5.
    # Upper half: top enters 1 at the bottom, 1-3 top, 3-6 bottom, 6-8 top, 8 leaves as vcm.
    # Lower half: vcm enters 7 at the bottom, 7-5 top, 5-4 bottom, 4-2 top, 2 leaves as bottom.
    low, high = HEAD_TRACKS
    for (left, right), y in (((1, 3), low), ((5, 7), low), ((2, 4), high), ((6, 8), high)):
        for position in (left, right):
            via_stack(cell, head_x(position), y)
        horizontal(cell, "met2", head_x(left), head_x(right), y, WIRE, square=True)
    for position in (3, 6):
        via_stack(cell, head_x(position), JOINT_Y)
    horizontal(cell, "met2", head_x(3), head_x(6), JOINT_Y, WIRE, square=True)
    for left, right in ((4, 5), (7, 8)):
        fill(cell, "met1", segments[left]["a"] + segments[right]["a"])

    # Exits
    via_stack(cell, head_x(1), TOP_Y)
    via_stack(cell, head_x(2), BOTTOM_Y)
    via_stack(cell, head_x(7), VCM_Y)


def draw_filter(cell):
    cap = mim_cap(cell, CAP_X, CAP_Y, 30, 30)

    # Bottom plate to the vss rail
    via_stack(cell, CAP_VSS_X, RAIL // 2, "met1", "met3")
    vertical(cell, "met3", CAP_VSS_X, RAIL // 2, cap["met3"].bottom + 300, 600)

    # The top plate comes down in met4 to an island kept 1.34 um from the capm (capm.11 in Magic).
    stack = via_stack(cell, ISLAND_X, VCM_Y, "met2", "met4")
    rect(cell, "met4", stack["met4"].left, VCM_Y, stack["met4"].right, cap["top"].bottom + 300)
    return cap


def draw_switches(cell):
    # LOWER ROW
    inverter_n = mos_row(cell, INV_X, NMOS_Y, "nfet_01v8", 1, 0.15, ["en"], ["vss", "en_b"],
                         {"en": "top"})
    bottom = mos_row(cell, SWITCH_X, NMOS_Y, "nfet_01v8", 4, 0.15, ["en"] * 4,
                     ["vss", "bottom", "vss", "bottom", "vss"], {"en": "top"})
    pull = mos_row(cell, PULL_X, NMOS_Y, "nfet_01v8", 1, 0.15, ["en_b"], ["vss", "vcm"],
                   {"en_b": "top"})
    stretch_columns(cell, inverter_n, (0,), RAIL)
    stretch_columns(cell, bottom, (0, 2, 4), RAIL)
    stretch_columns(cell, pull, (0,), RAIL)

    # UPPER ROW
    inverter_p = mos_row(cell, INV_X, PMOS_Y, "pfet_01v8", 2, 0.15, ["en"], ["vdd", "en_b"],
                         {"en": "bottom"})
    top = mos_row(cell, SWITCH_X, PMOS_Y, "pfet_01v8", 6, 0.15, ["en_b"] * 8,
                  ["vdd", "top"] * 4 + ["vdd"], {"en_b": "bottom"})
    stretch_columns(cell, inverter_p, (0,), HEIGHT - RAIL)
    stretch_columns(cell, top, (0, 2, 4, 6, 8), HEIGHT - RAIL)
    rect(cell, "nwell", 1200, 30000, 7300, HEIGHT - 675)
    tap_strip(cell, "n", 1500, HEIGHT - 1145, 7000, HEIGHT - 855)

    # Enable
    for row in (inverter_n, inverter_p):
        x, y = row["fingers"][0]["contact"]
        horizontal(cell, "li1", EN_X, x, y, 170)
        via_stack(cell, EN_X, y, "li1", "met2")
    bar_via(cell, gate_bar(cell, [bottom], "en", "top"), EN_X, bottom["fingers"][0]["contact"][1],
            "met2")
    vertical(cell, "met2", EN_X, 0, inverter_p["fingers"][0]["contact"][1], WIRE)

    # Inverted enable
    low_drain, high_drain = NMOS_Y + 500, PMOS_Y + 1000
    via_stack(cell, EN_B_X, low_drain)
    via_stack(cell, EN_B_X, high_drain)
    gate_y = top["fingers"][0]["contact"][1]
    bar_via(cell, gate_bar(cell, [top], "en_b", "bottom"), EN_B_X, gate_y, "met2")
    vertical(cell, "met2", EN_B_X, low_drain, high_drain, WIRE)
    x, y = pull["fingers"][0]["contact"]
    gate_contact(cell, pull["fingers"][0])
    vertical(cell, "met1", x, y, EN_B_Y, 230)
    via_stack(cell, x, EN_B_Y)
    horizontal(cell, "met2", EN_B_X, x, EN_B_Y, WIRE, square=True)

    # Divider ends
    strap(cell, bottom, (1, 3), BOTTOM_Y, head_x(2))
    strap(cell, pull, (1,), VCM_Y, ISLAND_X)
    strap(cell, top, (1, 3, 5, 7), DRAIN_Y, RISER_X)
    vertical(cell, "met2", RISER_X, TOP_Y, DRAIN_Y, WIRE, square=True)
    horizontal(cell, "met2", RISER_X, head_x(1), TOP_Y, WIRE, square=True)


def draw_vcm_ref(layout):
    cell = block_cell(layout, "vcm_ref", WIDTH, HEIGHT)

    # SUBSTRATE TAP
    tap_strip(cell, "p", 500, 855, WIDTH - 500, 1145)

    # DIVIDER
    draw_divider(cell)

    # FILTER
    draw_filter(cell)

    # SWITCHES, INVERTER AND PULL-DOWN
    draw_switches(cell)

    # PINS
    for net, x, top in (("en", EN_X, 2500), ("vcm", VCM_PIN_X, VCM_Y + 150)):
        pad = rect(cell, "met2", x - 500, 0, x + 500, top)
        pin(cell, "met2", pad, net)
    return cell


if __name__ == "__main__":
    write_gds(draw_vcm_ref)
