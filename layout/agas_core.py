#!/usr/bin/env python3
"""Draw the AGAS sampling core (cells/agas_core.spice) and write build/layout/agas_core.gds."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (Channel, box, grow, label, mim, mos, mos_pitch, rect, snap, square, stack_1_to_4,
                        tap, union, via1, via_array, VIA2, VIA3)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "agas_core.gds"

PORTS = ["vinp", "vinn", "gp", "gn", "vcm", "phi_in", "phi_t0", "phi_t1", "phi_t2", "phi_t3", "phi_t4",
         "phi_t5", "phi_t6", "phi_t7", "phi_ha", "phi_hb", "phi_ra", "phi_rb", "vdd", "vss"]

# unit tile
UNIT = 15.7
TILE_W = 19.4
TILE_H = 17.2
CAP_X, CAP_Y = 2.7, 0.75
ROW_Y = 7.2                      # diffusion bottom of the switches under each unit
STRAP_Y = 15.7                   # top-plate strap and the via stack to met4
STACK_X = 0.9
COLUMNS, ROWS = 6, 4

# Common centroid of banks A and B of one side, active rows 1 and 2, columns 1 to 4.
# Every unit sits in a tile of its own, so its top plate sees the same wiring.
PLACEMENT = {
    (1, 1): ("a", 0), (2, 1): ("b", 1), (3, 1): ("a", 2), (4, 1): ("b", 3),
    (1, 2): ("b", 0), (2, 2): ("a", 1), (3, 2): ("b", 2), (4, 2): ("a", 3),
}
TRACKS = ["samp", "g", "vcm", "vss", "t_0", "t_1", "t_2", "t_3", "phi_ha", "phi_hb", "phi_ra", "phi_rb"]


def row_phases(row):
    """The four steering phases that the tiles of a row use, in column order."""
    phases = []
    for column in range(1, 5):
        bank, index = PLACEMENT[(column, row)]
        phases.append(f"phi_t{index + (4 if bank == 'b' else 0)}")
    return phases


def unit_tile(cell, x0, y0, channel, bank, index, side, phases):
    """Steering, sharing and reset switches under one unit, the unit and its top-plate stack."""
    phase_t = f"phi_t{index + (4 if bank == 'b' else 0)}"
    unit = f"x{'bank_' + bank + side}/unit_{index}"
    stubs = []

    tap_stub, tap_box = tap(cell, x0 + 0.9, y0 + ROW_Y, 1.0, "vss")
    box(cell, "psdm", grow(tap_box, 0.125))
    stubs.append(tap_stub)

    steer, steer_box = mos(cell, x0 + 2.2, y0 + ROW_Y, 8, 0.15, (unit, phase_t, "samp"), drain_up=True)
    share, share_box = mos(cell, x0 + 3.5, y0 + ROW_Y, 4, 0.15, (unit, f"phi_h{bank}", "g"), drain_up=True)
    reset, reset_box = mos(cell, x0 + 5.3, y0 + ROW_Y, 4, 0.15, (unit, f"phi_r{bank}", "vcm"), drain_up=True)
    box(cell, "lvtn", grow(union([steer_box, share_box]), 0.18))
    box(cell, "nsdm", grow(union([steer_box, share_box, reset_box]), 0.125))

    drains = []
    for stub in steer + share + reset:
        if stub.up:
            drains.append(stub)
        else:
            stubs.append(stub)
    for stub in drains:
        rect(cell, "met1", stub.x - 0.13, stub.bottom, stub.x + 0.13, y0 + STRAP_Y + 0.2)
    rect(cell, "met1", x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, max(s.x for s in drains) + 0.13, y0 + STRAP_Y + 0.2)
    stack_1_to_4(cell, x0 + STACK_X, y0 + STRAP_Y + 0.2)

    mim(cell, x0 + CAP_X, y0 + CAP_Y, UNIT)
    rect(cell, "met4", x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, x0 + CAP_X, y0 + STRAP_Y + 0.6)

    for stub in stubs:
        net = stub.net
        if net.startswith("phi_t"):
            net = f"t_{phases.index(net)}"
            stub.net = net
        channel.connect(stub)
    return (x0 + STACK_X - 0.4, y0 + STRAP_Y - 0.2, x0 + STACK_X + 0.4, y0 + STRAP_Y + 0.6)


def dummy_tile(cell, x0, y0):
    """A unit with its top plate tied to the sheet below it, so that LVS drops it as shorted."""
    mim(cell, x0 + CAP_X, y0 + CAP_Y, UNIT)
    rect(cell, "met4", x0 + 0.5, y0 + 7.6, x0 + CAP_X, y0 + 8.4)
    for dy in (-0.2, 0.2):
        square(cell, "via3", x0 + 0.9, y0 + 8.0 + dy, VIA3)


def reset_switch(cell, x0, y0, channel, phase):
    """A g-node reset switch, drawn under a dummy unit of an active row."""
    stub, tap_box = tap(cell, x0 + 0.9, y0 + ROW_Y, 1.0, "vss")
    box(cell, "psdm", grow(tap_box, 0.125))
    channel.connect(stub)
    stubs, device = mos(cell, x0 + 2.2, y0 + ROW_Y, 1, 0.15, ("g", phase, "vcm"))
    box(cell, "nsdm", grow(device, 0.125))
    for stub in stubs:
        channel.connect(stub)


def unit_array(cell, x0, side, reset_column):
    """One side's eight units in common centroid, a ring of dummies, and their switches."""
    channels = {}
    islands = []
    for row in range(ROWS):
        y0 = row * TILE_H
        active = row in (1, 2)
        if active:
            channels[row] = Channel(cell, y0 + ROW_Y - 1.3, TRACKS)
        for column in range(COLUMNS):
            x = x0 + column * TILE_W
            if (column, row) in PLACEMENT:
                bank, index = PLACEMENT[(column, row)]
                islands.append(unit_tile(cell, x, y0, channels[row], bank, index, side, row_phases(row)))
            else:
                dummy_tile(cell, x, y0)
                if active and column == reset_column:
                    reset_switch(cell, x, y0, channels[row], "phi_ra" if row == 1 else "phi_rb")
            if active:
                # plate sheet to the vss track, between this unit and the next tile's stack
                y = channels[row].y["vss"]
                square(cell, "via2", x + CAP_X + UNIT + 0.35, y, VIA2)
                rect(cell, "met2", x + CAP_X + UNIT + 0.2, y - 0.15, x + CAP_X + UNIT + 0.5, y + 0.15)
                channels[row].reach("vss", x + CAP_X + UNIT + 0.35)

    sheet = gdstk.rectangle((x0 + 0.2, 0.45), (x0 + COLUMNS * TILE_W - 0.3, ROWS * TILE_H - 0.4))
    # a sheet wider than 3 um keeps 0.4 um from other met3 (m3.3cd)
    holes = [gdstk.rectangle((b[0] - 0.45, b[1] - 0.45), (b[2] + 0.45, b[3] + 0.45)) for b in islands]
    for polygon in gdstk.boolean(sheet, holes, "not", layer=70, datatype=20):
        cell.add(polygon)
    return channels


def bootstrap_switch(name):
    """agas_bootstrap_switch: one device row, a channel of one track a net, the boost capacitor."""
    cell = gdstk.Cell(name)
    nets = ["vin", "samp", "gate", "boost_bottom", "boost_top", "top_gate", "top_mid", "discharge_mid", "hold",
            "track_late", "delay_a", "delay_b", "hold_late", "phi_in", "vdd", "vss"]
    channel = Channel(cell, -1.3, nets)
    stubs = []

    # (name, drain, gate, source, w, l)
    nmos = [
        ("main", "vin", "gate", "samp", 16, 0.15),
        ("input", "vin", "gate", "boost_bottom", 2, 0.15),
        ("bottom", "boost_bottom", "hold_late", "vss", 8, 0.15),
        ("top_down_a", "top_gate", "track_late", "top_mid", 2, 0.15),
        ("top_down_b", "top_mid", "phi_in", "boost_bottom", 2, 0.15),
        ("protect", "gate", "vdd", "discharge_mid", 3, 0.15),
        ("discharge", "discharge_mid", "hold", "vss", 3, 0.15),
        ("inv1_n", "hold", "phi_in", "vss", 1, 0.15),
        ("inv2_n", "track_late", "hold", "vss", 1, 0.15),
        ("inv3_n", "delay_a", "track_late", "vss", 0.42, 0.35),
        ("delay_cap", "vss", "delay_a", "vss", 2, 1),
        ("inv4_n", "delay_b", "delay_a", "vss", 0.42, 0.15),
        ("inv5_n", "hold_late", "delay_b", "vss", 1, 0.15),
    ]
    pmos_vdd = [
        ("inv1_p", "hold", "phi_in", "vdd", 2, 0.15),
        ("inv2_p", "track_late", "hold", "vdd", 2, 0.15),
        ("inv3_p", "delay_a", "track_late", "vdd", 1, 0.15),
        ("inv4_p", "delay_b", "delay_a", "vdd", 0.84, 0.15),
        ("inv5_p", "hold_late", "delay_b", "vdd", 2, 0.15),
        ("top_up", "top_gate", "phi_in", "vdd", 0.42, 0.15),
        ("top_keep", "top_mid", "phi_in", "vdd", 0.42, 0.15),
    ]
    pmos_boost = [
        ("charge", "vdd", "gate", "boost_top", 6, 0.15),
        ("top", "gate", "top_gate", "boost_top", 6, 0.15),
    ]

    def row(devices, x, kind):
        boxes = []
        for number, (_, drain, gate, source, w, l) in enumerate(devices):
            if number:
                x += mos_pitch(devices[number - 1][5], l)
            device_stubs, bounds = mos(cell, x, 0, w, l, (drain, gate, source), kind)
            stubs.extend(device_stubs)
            boxes.append(bounds)
        return x, boxes

    # full height beside the main switch, so that its far end is within 15 um of a tap (LU.2)
    stub, bounds = tap(cell, 0.5, 0, 16, "vss")
    stubs.append(stub)
    box(cell, "psdm", grow(bounds, 0.125))
    x, boxes = row(nmos, 1.8, "n")
    box(cell, "nsdm", grow(union(boxes), 0.125))
    x += 0.15 / 2 + 1.2
    stub, bounds = tap(cell, x, 0, 4.0, "vss")
    stubs.append(stub)
    box(cell, "psdm", grow(bounds, 0.125))

    for devices, body in ((pmos_vdd, "vdd"), (pmos_boost, "boost_top")):
        well_left = x + 1.0
        x = well_left + 0.6
        stub, tap_bounds = tap(cell, x, 0, 1.0, body)
        stubs.append(stub)
        box(cell, "nsdm", grow(tap_bounds, 0.125))
        x, boxes = row(devices, x + 1.3, "p")
        box(cell, "psdm", grow(union(boxes), 0.125))
        box(cell, "hvtp", grow(union(boxes), 0.18))
        well = union(boxes + [tap_bounds])
        box(cell, "nwell", (well_left, well[1] - 0.2, well[2] + 0.6, well[3] + 0.2))
        x = well[2] + 1.0

    # boost capacitor, 14 by 14 um, with its top-plate stack left of it
    stack_x = x + 1.2
    cap_x, cap_y = stack_x + 0.4 + 1.5, 1.0
    mim(cell, cap_x, cap_y, 14)
    rect(cell, "met3", cap_x - 0.3, cap_y - 0.3, cap_x + 14 + 1.0, cap_y + 14 + 0.3)
    stack_1_to_4(cell, stack_x, cap_y + 13.5)
    rect(cell, "met4", stack_x - 0.4, cap_y + 13.1, cap_x, cap_y + 13.9)
    top_stub = type(stub)("boost_top", stack_x, cap_y + 13.1, cap_y + 13.1)
    stubs.append(top_stub)
    bottom_x = cap_x + 14 + 0.5
    for dy in (-0.2, 0.2):
        square(cell, "via2", bottom_x, cap_y + 1.0 + dy, VIA2)
    rect(cell, "met2", bottom_x - 0.2, cap_y + 0.6, bottom_x + 0.2, cap_y + 1.4)
    square(cell, "via1", bottom_x, cap_y + 1.0, 0.15)
    rect(cell, "met1", bottom_x - 0.13, cap_y + 0.6, bottom_x + 0.13, cap_y + 1.4)
    stubs.append(type(stub)("boost_bottom", bottom_x, cap_y + 1.4, cap_y + 0.6))
    width = bottom_x + 1.0

    for stub in stubs:
        channel.connect(stub)
    for net in ("vin", "samp", "phi_in", "vdd", "vss"):
        channel.reach(net, 0.0)
        channel.reach(net, width)
    channel.draw()
    return cell, width, channel


def main():
    library = gdstk.Library("agas", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("agas_core")

    boot, boot_width, boot_channel = bootstrap_switch("agas_bootstrap_switch")
    library.add(boot)

    array_width = COLUMNS * TILE_W
    array_height = ROWS * TILE_H
    boot_y = array_height - 17.0
    pitch = 0.8

    # columns from left to right
    boot_p_x = 0.5
    connector_p = boot_p_x + boot_width + 0.6
    array_p = connector_p + 4 * pitch + 0.4
    middle = array_p + array_width + 0.6
    middle_nets = ["vss", "vcm", "phi_ra", "phi_rb", "phi_ha", "phi_hb"] + [f"phi_t{i}" for i in range(8)] + ["gp", "gn"]
    array_n = middle + len(middle_nets) * pitch + 0.6
    connector_n = array_n + array_width + 0.6
    boot_n_x = connector_n + 4 * pitch + 0.4
    right = boot_n_x + boot_width + 0.5

    top.add(gdstk.Reference(boot, (boot_p_x, boot_y)))
    top.add(gdstk.Reference(boot, (boot_n_x, boot_y)))

    channels_p = unit_array(top, array_p, "p", reset_column=5)
    channels_n = unit_array(top, array_n, "n", reset_column=0)

    trunk_x = {net: snap(middle + 0.4 + index * pitch) for index, net in enumerate(middle_nets)}
    lines_y = {"phi_in": array_height + 1.0, "vdd": array_height + 1.6, "vss": array_height + 2.2}
    top_y = array_height + 3.0
    trunk_low = {}

    def tie(x, y, net):
        via1(top, x, y)
        trunk_low[(x, net)] = min(trunk_low.get((x, net), y), y)

    # the rows' tracks to the middle trunks and the samp trunks
    samp_x = {"p": snap(connector_p + 3 * pitch + 0.2), "n": snap(connector_n + 0.2)}
    for side, channels in (("p", channels_p), ("n", channels_n)):
        for row, channel in channels.items():
            phases = row_phases(row)
            for net, y in channel.y.items():
                real = phases[int(net[2])] if net.startswith("t_") else net
                if net == "samp":
                    channel.reach(net, samp_x[side])
                    tie(samp_x[side], y, f"samp_{side}")
                    continue
                if net == "g":
                    real = "g" + side
                x = trunk_x[real]
                channel.reach(net, x)
                tie(x, y, real)
            channel.draw()

    for net, x in trunk_x.items():
        low = min(y for (tx, n), y in trunk_low.items() if tx == x)
        rect(top, "met1", x - 0.15, low - 0.16, x + 0.15, top_y)
    for net in ("vss",):
        via1(top, trunk_x[net], lines_y[net])

    # bootstrap connectors: samp to the array, phi_in, vdd and vss up to the lines
    for side, boot_x, connector in (("p", boot_p_x, connector_p), ("n", boot_n_x, connector_n)):
        order = ["vss", "vdd", "phi_in"] if side == "p" else ["phi_in", "vdd", "vss"]
        xs = {net: snap(connector + 0.2 + index * pitch) for index, net in enumerate(order)}
        if side == "p":
            xs = {net: x for net, x in xs.items()}
        else:
            xs = {net: snap(x + pitch) for net, x in xs.items()}
        for net, x in xs.items():
            y = boot_y + boot_channel.y[net]
            via1(top, x, y)
            via1(top, x, lines_y[net])
            rect(top, "met1", x - 0.15, y - 0.16, x + 0.15, lines_y[net] + 0.16)
            low, high = (boot_x + boot_width, x) if side == "p" else (x, boot_x)
            rect(top, "met2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        x = samp_x[side]
        y = boot_y + boot_channel.y["samp"]
        via1(top, x, y)
        low, high = (boot_x + boot_width, x) if side == "p" else (x, boot_x)
        rect(top, "met2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        ys = [c.y["samp"] for c in (channels_p if side == "p" else channels_n).values()] + [y]
        rect(top, "met1", x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16)

    left_line = snap(connector_p + 0.2)
    right_line = snap(connector_n + 4 * pitch - 0.2 + 0.2)
    for net, y in lines_y.items():
        rect(top, "met2", left_line - 0.2, y - 0.15, right_line + 0.2, y + 0.15)

    # ports
    vin_y = boot_y + boot_channel.y["vin"]
    rect(top, "met2", 0, vin_y - 0.15, boot_p_x + 0.2, vin_y + 0.15)
    rect(top, "met2", boot_n_x + boot_width - 0.2, vin_y - 0.15, right, vin_y + 0.15)
    places = {"vinp": ("met2", 0.2, vin_y), "vinn": ("met2", right - 0.2, vin_y)}
    for net in PORTS:
        if net in trunk_x:
            places[net] = ("met1", trunk_x[net], top_y - 0.2)
    for net in ("phi_in", "vdd"):
        places[net] = ("met2", left_line, lines_y[net])
    places["vss"] = ("met1", trunk_x["vss"], top_y - 0.2)
    for net in PORTS:
        metal, x, y = places[net]
        label(top, metal, net, x, y)

    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    bounds = top.bounding_box()
    width, height = bounds[1][0] - bounds[0][0], bounds[1][1] - bounds[0][1]
    print(f"{OUTPUT.relative_to(ROOT)}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
