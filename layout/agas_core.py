#!/usr/bin/env python3
"""Draw the AGAS sampling core (cells/agas_core.spice) and write build/layout/agas_core.gds."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (Channel, Stub, box, cuts, grow, label, mim, mos, mos_fingers, mos_pitch, rect, snap, square,
                        stack_1_to_4, tap, union, via1, TRACK, VIA1, VIA2, VIA3)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "agas_core.gds"

PORTS = ["vinp", "vinn", "gp", "gn", "vcm", "phi_in", "phi_t0", "phi_t1", "phi_t2", "phi_t3", "phi_t4",
         "phi_t5", "phi_t6", "phi_t7", "phi_ha", "phi_hb", "phi_ra", "phi_rb", "vdd", "vss"]

# unit tile
UNIT = 15.7
TILE_W = 19.4
TILE_H = 17.2
CAP_X, CAP_Y = 2.7, 0.75
ROW_Y = 11.3                     # diffusion bottom of the switches under each unit
STRAP_Y = 15.7                   # top-plate strap and the via stack to met4
STACK_X = 0.9
COLUMNS, ROWS = 6, 4
CHANNEL_PITCH = 0.6
MIDDLE_Y = 2 * TILE_H            # rows 1 and 2 are mirror images about this line

# samp feed across the dummy row beside each active row, in the row's own coordinates
PLATE = (1.62, 3.45)             # the met2 plate over the steering switch's two source columns
OUTER_DROP = 2.1                 # drops to columns 1 and 4, wider for their longer run along the bus
BUS = (35.1, 39.1)               # met3 and met4 beyond the array's edge, 1.34 um from the MIM (capm.11)
SPINE = (39.5, 43.5)
CONNECTOR = 1.5                  # half width of the join between spine and bus

# samp trunk and down-wire beside the p array, in core coordinates
TRUNK_X = (118.2, 121.7)
JOG_Y = (MIDDLE_Y - 1.5, MIDDLE_Y + 1.5)
BOOT_X = 121.0
MAIN_X = 1.5                     # main switch's diffusion in the bootstrapped switch
MAIN_W, MAIN_FINGERS = 2.0, 8
TOP = 17.5                       # top edge of the core above the bootstrapped switch's diffusion

# Common centroid of banks A and B of one side, active rows 1 and 2, columns 1 to 4.
# Every unit sits in a tile of its own, so its top plate sees the same wiring.
PLACEMENT = {
    (1, 1): ("a", 0), (2, 1): ("b", 1), (3, 1): ("a", 2), (4, 1): ("b", 3),
    (1, 2): ("b", 0), (2, 2): ("a", 1), (3, 2): ("b", 2), (4, 2): ("a", 3),
}
# g runs between two vss tracks with extra space, so that the phases do not couple into the held value.
# Each steering phase has one vss and one phase track beside it, so that the four see the same load.
TRACKS = ["vcm", "vss_a", "t_0", "t_1", "vss_b", "t_2", "t_3", "vss_c", "phi_ha", "phi_hb", "phi_ra",
          "phi_rb", "vss", "g", "vss_2"]
TRACK_GAPS = {"g": 0.4, "vss_2": 0.4}
SHIELDS = ("vss_a", "vss_b", "vss_c", "vss", "vss_2")


def row_phases(row):
    """The four steering phases that the tiles of a row use, in column order."""
    phases = []
    for column in range(1, 5):
        bank, index = PLACEMENT[(column, row)]
        phases.append(f"phi_t{index + (4 if bank == 'b' else 0)}")
    return phases


def unit_tile(cell, x0, y0, channel, bank, index, phases):
    """Steering, sharing and reset switches under one unit, the unit and its top-plate stack.

    The steering switch's sources leave upwards on a met2 plate that crosses the top-plate strap
    into the dummy row, where the samp feed runs.
    """
    phase_t = f"phi_t{index + (4 if bank == 'b' else 0)}"
    stubs = []

    tap_stub, tap_box = tap(cell, x0 + 0.9, y0 + ROW_Y, 1.0, "vss")
    box(cell, "psdm", grow(tap_box, 0.125))
    stubs.append(tap_stub)

    # the 8 um steering switch as two 4 um fingers, so that the row is only 4 um tall
    steer_a, steer_a_box = mos(cell, x0 + 2.2, y0 + ROW_Y, 4, 0.15, ("unit", phase_t, "samp"), drain_up=True)
    steer_b, steer_b_box = mos(cell, x0 + 3.5, y0 + ROW_Y, 4, 0.15, ("unit", phase_t, "samp"), drain_up=True)
    share, share_box = mos(cell, x0 + 4.8, y0 + ROW_Y, 4, 0.15, ("unit", f"phi_h{bank}", "g"), drain_up=True)
    reset, reset_box = mos(cell, x0 + 6.6, y0 + ROW_Y, 4, 0.15, ("unit", f"phi_r{bank}", "vcm"), drain_up=True)
    box(cell, "lvtn", grow(union([steer_a_box, share_box]), 0.18))
    box(cell, "nsdm", grow(union([steer_a_box, reset_box]), 0.125))

    drains = []
    for stub in steer_a + steer_b + share + reset:
        if stub.up:
            drains.append(stub)
        elif stub.net == "samp":
            rect(cell, "met1", stub.x - 0.13, stub.bottom, stub.x + 0.13, stub.top)
            cuts(cell, "via1", stub.x - 0.13, stub.bottom, stub.x + 0.13, stub.top)
        else:
            stubs.append(stub)
    for stub in drains:
        rect(cell, "met1", stub.x - 0.13, stub.bottom, stub.x + 0.13, y0 + STRAP_Y + 0.2)
    rect(cell, "met1", x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, max(s.x for s in drains) + 0.13, y0 + STRAP_Y + 0.2)
    stack_1_to_4(cell, x0 + STACK_X, y0 + STRAP_Y + 0.2, top_via=False)

    # island to the unit's met4
    for dx in (-0.2, 0.2):
        square(cell, "via3", x0 + STACK_X + dx, y0 + STRAP_Y, VIA3)

    mim(cell, x0 + CAP_X, y0 + CAP_Y, UNIT)
    rect(cell, "met4", x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, x0 + CAP_X, y0 + STRAP_Y + 0.6)

    # samp plate over the strap to the tile's edge, where the drop across the dummy row starts
    rect(cell, "met2", x0 + PLATE[0], y0 + ROW_Y - 0.1, x0 + PLATE[1], y0 + TILE_H)

    for stub in stubs:
        if stub.net.startswith("phi_t"):
            stub.net = f"t_{phases.index(stub.net)}"
        channel.connect(stub)
    return (x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, x0 + STACK_X + 0.4, y0 + STRAP_Y + 0.6)


def dummy_tile(cell, x0, y0):
    """A unit with its top plate tied to the sheet below it, so that LVS drops it as shorted.

    The tie pad also takes a via4 to the met5 shield, which is on vss through it.
    """
    mim(cell, x0 + CAP_X, y0 + CAP_Y, UNIT)
    rect(cell, "met4", x0 + 0.5, y0 + 12.8, x0 + CAP_X, y0 + 15.2)
    for dy in (-0.2, 0.2):
        square(cell, "via3", x0 + 0.9, y0 + 14.0 + dy, VIA3)
    square(cell, "via4", x0 + 1.5, y0 + 14.0, 0.8)


def reset_switch(cell, x0, y0, channel, phase):
    """A g-node reset switch, drawn under a dummy unit of an active row."""
    stub, tap_box = tap(cell, x0 + 0.9, y0 + ROW_Y, 1.0, "vss")
    box(cell, "psdm", grow(tap_box, 0.125))
    channel.connect(stub)
    stubs, device = mos(cell, x0 + 2.2, y0 + ROW_Y, 1, 0.15, ("g", phase, "vcm"))
    box(cell, "nsdm", grow(device, 0.125))
    for stub in stubs:
        channel.connect(stub)


def samp_feed(cell):
    """samp across the dummy row: a met2 drop from each unit's plate to a bus beyond the array's edge.

    The bus and the spine that feeds it at the middle of the four units are on met4 alone, which
    adds the least capacitance to samp. The outer drops are wider by as much as their
    longer run along the bus, so that every unit sees the same resistance from the spine.
    """
    centres = [snap(column * TILE_W + (PLATE[0] + PLATE[1]) / 2) for column in range(1, 5)]
    middle = snap((centres[0] + centres[3]) / 2)
    widths = [OUTER_DROP, PLATE[1] - PLATE[0], PLATE[1] - PLATE[0], OUTER_DROP]
    for centre, width in zip(centres, widths):
        rect(cell, "met2", centre - width / 2, TILE_H, centre + width / 2, BUS[1])
        rect(cell, "met3", centre - width / 2, BUS[0], centre + width / 2, BUS[1])
        cuts(cell, "via2", centre - width / 2, BUS[0], centre + width / 2, BUS[1])
        cuts(cell, "via3", centre - width / 2, BUS[0], centre + width / 2, BUS[1])

    rect(cell, "met4", centres[0] - OUTER_DROP / 2, BUS[0], centres[3] + OUTER_DROP / 2, BUS[1])
    rect(cell, "met4", middle - CONNECTOR, BUS[0], middle + CONNECTOR, SPINE[1])
    rect(cell, "met4", middle - CONNECTOR, SPINE[0], TRUNK_X[1], SPINE[1])


def unit_row(name, row, reset_column=5):
    """One active row and the samp feed across the dummy row above it.

    Row 2 is placed as drawn and row 1 mirrored below it, so that both rows' switches face their
    dummy rows and the two channels meet in the middle.
    """
    cell = gdstk.Cell(name)
    channel = Channel(cell, ROW_Y - 1.3, TRACKS, CHANNEL_PITCH, TRACK_GAPS)
    islands = []
    for column in range(COLUMNS):
        x = column * TILE_W
        if (column, row) in PLACEMENT:
            bank, index = PLACEMENT[(column, row)]
            islands.append(unit_tile(cell, x, 0, channel, bank, index, row_phases(row)))
        else:
            dummy_tile(cell, x, 0)
            if column == reset_column:
                reset_switch(cell, x, 0, channel, "phi_ra" if row == 1 else "phi_rb")
        # plate sheet to the vss tracks, between this unit and the next tile's stack
        for net in SHIELDS:
            y = channel.y[net]
            square(cell, "via2", x + CAP_X + UNIT + 0.35, y, VIA2)
            rect(cell, "met2", x + CAP_X + UNIT + 0.165, y - 0.15, x + CAP_X + UNIT + 0.535, y + 0.15)
            channel.reach(net, x + CAP_X + UNIT + 0.35)

    # the steering phases and the shields run the whole row, so that the four phases carry the same wire
    for net in channel.y:
        if net.startswith("t_") or net in SHIELDS:
            channel.reach(net, 0.6)
        channel.reach(net, COLUMNS * TILE_W)
    channel.draw()
    samp_feed(cell)
    return cell, channel, islands


def row_y(row, y):
    """A row's own y in core coordinates."""
    return snap(MIDDLE_Y + y if row == 2 else MIDDLE_Y - y)


def unit_array(name):
    """One side's eight units in common centroid, a ring of dummies, their switches and the met5 shield.

    Every track runs to the right edge, which faces the middle. The n side is a mirrored copy.
    """
    cell = gdstk.Cell(name)
    channels = {}
    islands = []
    rows = {}
    for row in (1, 2):
        rows[row], channels[row], row_islands = unit_row(f"agas_unit_row_{row}", row)
        cell.add(gdstk.Reference(rows[row], (0, MIDDLE_Y), x_reflection=(row == 1)))
        for b in row_islands:
            ys = sorted((row_y(row, b[1]), row_y(row, b[3])))
            islands.append((b[0], ys[0], b[2], ys[1]))
    for row in (0, ROWS - 1):
        for column in range(COLUMNS):
            dummy_tile(cell, column * TILE_W, row * TILE_H)

    sheet = gdstk.rectangle((0.2, 0.45), (COLUMNS * TILE_W - 0.3, ROWS * TILE_H - 0.4))
    # a sheet wider than 3 um keeps 0.4 um from other met3 (m3.3cd)
    holes = [gdstk.rectangle((b[0] - 0.45, b[1] - 0.45), (b[2] + 0.45, b[3] + 0.45)) for b in islands]
    for polygon in gdstk.boolean(sheet, holes, "not", layer=70, datatype=20):
        cell.add(polygon)
    rect(cell, "met5", 0.2, 0.2, COLUMNS * TILE_W - 0.2, ROWS * TILE_H - 0.2)
    return cell, rows, channels


def bootstrap_switch(name):
    """agas_bootstrap_switch: one device row, a packed channel below it, the boost capacitor in the row.

    phi_in, vdd and vss leave the channel on the right. The main switch and the devices on gate and
    boost_top sit left of the capacitor, the phase inverters right of it, so that phi_in arrives at
    its five gates after a short wire. The main switch's drains go up to vin on met3 and met4, and
    its sources down to samp on met3 and met4, which the core carries on to the arrays.
    """
    cell = gdstk.Cell(name)
    stubs = []

    # (name, drain, gate, source, w, l)
    nmos_main = [
        ("input", "vin", "gate", "boost_bottom", 2, 0.15),
        ("protect", "gate", "vdd", "discharge_mid", 3, 0.15),
        ("discharge", "discharge_mid", "hold", "vss", 3, 0.15),
        ("bottom", "boost_bottom", "hold_late", "vss", 8, 0.15),
        ("top_down_a", "top_gate", "track_late", "top_mid", 2, 0.15),
    ]
    pmos_boost = [
        ("charge", "vdd", "gate", "boost_top", 6, 0.15),
        ("top", "gate", "top_gate", "boost_top", 6, 0.15),
    ]
    nmos_phases = [
        ("inv3_n", "delay_a", "track_late", "vss", 0.42, 0.35),
        ("delay_cap", "vss", "delay_a", "vss", 2, 1),
        ("inv4_n", "delay_b", "delay_a", "vss", 0.42, 0.15),
        ("inv5_n", "hold_late", "delay_b", "vss", 1, 0.15),
        ("inv2_n", "track_late", "hold", "vss", 1, 0.15),
        ("top_down_b", "top_mid", "phi_in", "boost_bottom", 2, 0.15),
        ("inv1_n", "hold", "phi_in", "vss", 1, 0.15),
    ]
    pmos_vdd = [
        ("inv1_p", "hold", "phi_in", "vdd", 2, 0.15),
        ("top_up", "top_gate", "phi_in", "vdd", 0.42, 0.15),
        ("top_keep", "top_mid", "phi_in", "vdd", 0.42, 0.15),
        ("inv2_p", "track_late", "hold", "vdd", 2, 0.15),
        ("inv3_p", "delay_a", "track_late", "vdd", 1, 0.15),
        ("inv4_p", "delay_b", "delay_a", "vdd", 0.84, 0.15),
        ("inv5_p", "hold_late", "delay_b", "vdd", 2, 0.15),
    ]

    def row(devices, x):
        boxes = []
        for number, (_, drain, gate, source, w, l) in enumerate(devices):
            if number:
                x += mos_pitch(devices[number - 1][5], l)
            device_stubs, bounds = mos(cell, x, 0, w, l, (drain, gate, source))
            stubs.extend(device_stubs)
            boxes.append(bounds)
        return x, boxes

    def substrate_tap(x, height):
        stub, bounds = tap(cell, x, 0, height, "vss")
        stubs.append(stub)
        box(cell, "psdm", grow(bounds, 0.125))

    def nmos_group(devices, x, extra=()):
        x, boxes = row(devices, x)
        box(cell, "nsdm", grow(union(boxes + list(extra)), 0.125))
        x += devices[-1][5] / 2 + 1.2
        substrate_tap(x, 4.0)
        return x

    def well(devices, body, x):
        """pfets in an n-well of their own, from the tap at x; returns the well's right edge."""
        well_left = x + 1.0
        x = well_left + 0.6
        stub, tap_bounds = tap(cell, x, 0, 1.0, body)
        stubs.append(stub)
        box(cell, "nsdm", grow(tap_bounds, 0.125))
        x, boxes = row(devices, x + 1.3)
        box(cell, "psdm", grow(union(boxes), 0.125))
        box(cell, "hvtp", grow(union(boxes), 0.18))
        bounds = union(boxes + [tap_bounds])
        box(cell, "nwell", (well_left, bounds[1] - 0.2, bounds[2] + 0.6, bounds[3] + 0.2))
        return bounds[2] + 0.6

    substrate_tap(0.5, 4.0)

    # main switch, eight 2 um fingers between two gate rails
    sources, drains, span, rails, main_box = mos_fingers(cell, MAIN_X, 0, MAIN_W, 0.15, MAIN_FINGERS,
                                                          ("vin", "gate", "samp"))
    main_left, main_right = main_box[0], main_box[2]
    for rail in rails:
        stubs.append(Stub("gate", rail, MAIN_W + 0.525, -0.525))
    for column in sources:
        rect(cell, "met2", column - 0.13, -0.2, column + 0.13, span[1])
    for column in drains:
        rect(cell, "met2", column - 0.13, span[0], column + 0.13, MAIN_W + 0.2)
    spines = {"samp": (-2.0, -0.2), "vin": (MAIN_W + 0.2, MAIN_W + 2.0)}
    for low, high in spines.values():
        rect(cell, "met2", main_left, low, main_right, high)
        cuts(cell, "via2", main_left, low, main_right, high)
        cuts(cell, "via3", main_left, low, main_right, high)
    for metal in ("met3", "met4"):
        rect(cell, metal, main_left, spines["samp"][0], main_right, spines["samp"][1])
        rect(cell, metal, main_left, spines["vin"][0], main_right, TOP)

    x = nmos_group(nmos_main, main_right + 1.19, extra=[main_box])

    # the input device's drain goes up to the main switch's vin spine
    for stub in [s for s in stubs if s.net == "vin"]:
        stubs.remove(stub)
        rect(cell, "met1", stub.x - 0.13, stub.bottom, stub.x + 0.13, MAIN_W + 0.6)
        via1(cell, stub.x, MAIN_W + 0.44)
        rect(cell, "met2", main_right, spines["vin"][0], stub.x + 0.16, spines["vin"][0] + 0.6)
    x = well(pmos_boost, "boost_top", x)

    # boost capacitor, 14 by 14 um, with its top-plate stack left of it and its bottom-plate contact right
    stack_x = x + 1.6
    cap_x, cap_y = stack_x + 0.4 + 1.5, 1.0
    mim(cell, cap_x, cap_y, 14)
    rect(cell, "met3", cap_x - 0.3, cap_y - 0.3, cap_x + 14 + 1.0, cap_y + 14 + 0.3)
    stack_1_to_4(cell, stack_x, cap_y + 13.5)
    rect(cell, "met4", stack_x - 0.4, cap_y + 13.1, cap_x, cap_y + 13.9)
    stubs.append(Stub("boost_top", stack_x, cap_y + 13.1, cap_y + 13.1))
    bottom_x = cap_x + 14 + 0.5
    for dy in (-0.2, 0.2):
        square(cell, "via2", bottom_x, cap_y + 1.0 + dy, VIA2)
    rect(cell, "met2", bottom_x - 0.2, cap_y + 0.6, bottom_x + 0.2, cap_y + 1.4)
    square(cell, "via1", bottom_x, cap_y + 1.0, VIA1)
    rect(cell, "met1", bottom_x - 0.13, cap_y + 0.6, bottom_x + 0.13, cap_y + 1.4)
    stubs.append(Stub("boost_bottom", bottom_x, cap_y + 1.4, cap_y + 0.6))

    x = bottom_x + 1.0
    substrate_tap(x, 4.0)
    x = nmos_group(nmos_phases, x + 1.3)
    width = snap(well(pmos_vdd, "vdd", x) + 0.6)

    # The remaining tracks are packed, so that local nets share rows and the stubs stay short.
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub.net, (stub.x, stub.x))
        spans[stub.net] = (min(low, stub.x), max(high, stub.x))
    for net in ("phi_in", "vdd", "vss"):
        spans[net] = (spans[net][0], width)
    # The nets that time the sampling edge take the top rows.
    first = ("gate", "phi_in", "hold", "top_gate", "track_late", "hold_late", "boost_top")
    channel = Channel.packed(cell, -2.6, spans, first=first, pitch=CHANNEL_PITCH)
    for stub in stubs:
        channel.connect(stub)
    for net in ("phi_in", "vdd", "vss"):
        channel.reach(net, width)
    channel.draw()
    return cell, width, channel


def samp_route(name, boot_x, boot_y, main_left, main_right, top):
    """samp from the p-side main switch to both spines on met4, drawn in core coordinates.

    The down-wire meets the trunk only at the middle of the array, so that rows 1 and 2 are fed
    through the same length of trunk.
    """
    cell = gdstk.Cell(name)
    left, right = boot_x + main_left, boot_x + main_right
    low, high = row_y(1, SPINE[1]), row_y(2, SPINE[1])
    rect(cell, "met4", TRUNK_X[0], low, TRUNK_X[1], high)
    rect(cell, "met4", left, JOG_Y[0], right, boot_y - 0.2)
    rect(cell, "met4", TRUNK_X[0], JOG_Y[0], right, JOG_Y[1])

    # vin on to the top edge, which the feed beyond row 2 has moved up
    for metal in ("met3", "met4"):
        rect(cell, metal, left, boot_y + TOP - 0.5, right, top)
    cuts(cell, "via3", left, top - 2.0, right, top)
    return cell


def main():
    library = gdstk.Library("agas", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("agas_core")

    boot, boot_width, boot_channel = bootstrap_switch("agas_bootstrap_switch")
    library.add(boot)

    array_width = COLUMNS * TILE_W
    boot_bottom_track = min(boot_channel.y.values())
    boot_y = snap(MIDDLE_Y + ROW_Y - 1.3 + 1.0 - boot_bottom_track)
    pitch = 0.8

    # Columns from left to right. The switches sit beside the middle, so phi_in, vdd and vss are short.
    # The n side is the p side mirrored about the core's centre line, x to 2 * centre - x.
    connector_p = array_width + 0.3
    boot_p_x = BOOT_X
    middle = boot_p_x + boot_width + 0.6
    middle_nets = (["vss", "vcm", "phi_ra", "phi_rb", "phi_ha", "phi_hb"] + [f"phi_t{i}" for i in range(8)]
                   + ["phi_in", "vdd", "vss_2"])
    boot_n_x = middle + len(middle_nets) * pitch + 0.6 + boot_width
    centre = (boot_p_x + boot_n_x) / 2
    array_n = 2 * centre - array_width

    def mirror(x):
        return snap(2 * centre - x)

    array, rows, channels = unit_array("agas_unit_array")
    for row in rows.values():
        library.add(row)
    library.add(array)
    main_left, main_right = MAIN_X, MAIN_X + 0.29 + MAIN_FINGERS * 0.44
    top_y = snap(max(boot_y + TOP, row_y(2, SPINE[1]) + 0.6))
    route = samp_route("agas_samp_route", boot_p_x, boot_y, main_left, main_right, top_y)
    library.add(route)
    for cell, x, y in ((boot, boot_p_x, boot_y), (array, 0, 0), (route, 0, 0)):
        top.add(gdstk.Reference(cell, (x, y)))
        top.add(gdstk.Reference(cell, (mirror(x), y), rotation=math.pi, x_reflection=True))

    trunk_x = {net: snap(middle + 0.4 + index * pitch) for index, net in enumerate(middle_nets)}
    trunk_low = {}
    trunk_high = {}

    def tie(x, y, net):
        via1(top, x, y)
        trunk_low[net] = min(trunk_low.get(net, y), y)
        trunk_high[net] = max(trunk_high.get(net, y), y)

    # rows' tracks to the middle trunks
    # Beside each array, from the array out: g and a vss shield, then the samp trunk on met3 and met4.
    # g leaves the rows here, next to its reset switches, and does not run under the bootstrapped switch.
    for index, net in enumerate(["g", "vss"]):
        trunk_x[net + "_p"] = snap(connector_p + 0.2 + index * pitch)
        trunk_x[net + "_n"] = mirror(trunk_x[net + "_p"])
    for side, edge in (("p", array_width), ("n", array_n)):
        for row, channel in channels.items():
            phases = row_phases(row)
            for net, local_y in channel.y.items():
                y = row_y(row, local_y)
                real = phases[int(net[2])] if net.startswith("t_") else net
                if net == "g":
                    real = "g_" + side
                targets = [(trunk_x[trunk], trunk) for trunk in
                           (("vss", "vss_2", "vss_" + side) if net in SHIELDS else (real,))]
                for x, trunk in targets:
                    tie(x, y, trunk)
                far = max(x for x, _ in targets) if side == "p" else min(x for x, _ in targets)
                rect(top, "met2", min(edge, far) - 0.2, y - TRACK / 2, max(edge, far) + 0.2, y + TRACK / 2)

    # boot tracks across the middle: phi_in, vdd and vss are one line each from switch to switch
    for net in ("phi_in", "vdd", "vss"):
        y = boot_y + boot_channel.y[net]
        rect(top, "met2", boot_p_x + boot_width - 0.2, y - TRACK / 2, boot_n_x - boot_width + 0.2, y + TRACK / 2)
        for trunk in ((net,) if net != "vss" else ("vss", "vss_2")):
            tie(trunk_x[trunk], y, trunk)

    # the steering phases' trunks all reach down to row 1, so that both rows' phases carry the same wire
    lowest_phase = min(trunk_low[f"phi_t{i}"] for i in range(8))
    for net, x in trunk_x.items():
        low = lowest_phase if net.startswith("phi_t") else trunk_low[net]
        high = top_y
        if net in ("vss_p", "vss_n"):
            # up to the row 2 spine, as a shield between g and the samp trunk
            high = row_y(2, SPINE[0]) - 1.0
        rect(top, "met1", x - 0.15, low - 0.16, x + 0.15, high)

    # ports at the top edge, vin on met3 and the rest on met1
    vin_x = snap(boot_p_x + (main_left + main_right) / 2)
    label(top, "met3", "vinp", vin_x, top_y - 0.2)
    label(top, "met3", "vinn", mirror(vin_x), top_y - 0.2)
    places = {"gp": trunk_x["g_p"], "gn": trunk_x["g_n"]}
    places.update({net: trunk_x[net] for net in PORTS if net in trunk_x})
    for net in PORTS:
        if net in places:
            label(top, "met1", net, places[net], top_y - 0.2)

    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    bounds = top.bounding_box()
    width, height = bounds[1][0] - bounds[0][0], bounds[1][1] - bounds[0][1]
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
