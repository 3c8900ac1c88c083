"""Area of the AGAS macro: the drawn core and the routed sequencer as built, the other blocks estimated from their netlists.

Usage: python3 scripts/area_estimate.py   (after make layout and make sequencer)
"""
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CORE_GDS = ROOT / "build" / "layout" / "agas_core.gds"
ROUTED_DEF = ROOT / "build" / "flow" / "results" / "sky130hd" / "agas_sequencer" / "base" / "6_final.def"

# hand-drawn blocks: (cell, copies)
BLOCKS = [("agas_phase_driver", 1), ("agas_source_follower", 2), ("agas_bias", 1)]

# MOSFET finger: diffusion enclosure and spacing across, contacted poly pitch along
FINGER_WIDTH_UM = 0.8
GATE_PITCH_UM = 0.5
END_UM = 0.7
# MIM and poly resistor spacing and end contacts
MIM_MARGIN_UM = 2.0
RESISTOR_WIDTH_UM = 2.5
RESISTOR_END_UM = 2.0
# wells, taps and wiring of a hand-drawn block, as a factor on its device area
ROUTING_FACTOR = 2.0
# wiring between the blocks and the macro's edge
ASSEMBLY_FACTOR = 1.2

PARAMETER = re.compile(r"(\w+)=([0-9.eE+-]+)")


def core_area():
    if not CORE_GDS.is_file():
        raise SystemExit(f"area_estimate: {CORE_GDS.relative_to(ROOT)} is missing, run make layout")
    (x0, y0), (x1, y1) = gdstk.read_gds(str(CORE_GDS)).top_level()[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def device_area(line):
    values = {key: float(value) for key, value in PARAMETER.findall(line)}
    if "cap_mim" in line:
        return (values["w"] + MIM_MARGIN_UM) * (values["l"] + MIM_MARGIN_UM)
    if "res_" in line:
        return (values["w"] + RESISTOR_WIDTH_UM) * (values["l"] + 2 * RESISTOR_END_UM)
    if "fet" in line:
        fingers = values.get("nf", 1.0)
        across = values["w"] / fingers + FINGER_WIDTH_UM
        along = fingers * (values["l"] + GATE_PITCH_UM) + END_UM
        return across * along
    return 0.0


def block_area(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line[:1] in "xX" and "sky130_fd_pr__" in line]
    if not lines:
        raise SystemExit(f"area_estimate: no kit devices in cells/{cell}.spice")
    # MIM units sit above the devices' own wiring, so they take no routing factor
    mim = sum(device_area(line) for line in lines if "cap_mim" in line)
    other = sum(device_area(line) for line in lines if "cap_mim" not in line)
    return mim + other * ROUTING_FACTOR, len(lines)


def routed_area(text):
    """Die area of a routed block's DEF in um2, and its number of placed cells."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    die = re.findall(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    cells = re.findall(r"^COMPONENTS (\d+) ;", text, re.MULTILINE)
    if len(units) != 1 or len(die) != 1 or len(cells) != 1:
        raise SystemExit("area_estimate: the routed DEF has no single UNITS, DIEAREA and COMPONENTS line")
    x0, y0, x1, y1 = (int(value) for value in die[0])
    scale = int(units[0])
    area = (x1 - x0) * (y1 - y0) / scale ** 2
    if not area > 0:
        raise SystemExit(f"area_estimate: the routed die area is {area} um2")
    return area, int(cells[0])


def sequencer_area():
    if not ROUTED_DEF.is_file():
        raise SystemExit(f"area_estimate: {ROUTED_DEF.relative_to(ROOT)} is missing, run make sequencer")
    return routed_area(ROUTED_DEF.read_text())


def main():
    rows = [("agas_core, drawn", core_area(), "bounding box of the GDS")]
    area, count = sequencer_area()
    rows.append(("agas_sequencer, routed", area, f"die of the routed block, {count} cells with fill and taps"))
    for cell, copies in BLOCKS:
        area, count = block_area(cell)
        rows.append((f"{cell} x {copies}" if copies > 1 else cell, area * copies,
                     f"{count} devices, footprint times {ROUTING_FACTOR:g} (MIM once)"))
    total = sum(area for _, area, _ in rows) * ASSEMBLY_FACTOR
    for name, area, how in rows:
        print(f"{name:28s} {area:9.0f} um2  {how}")
    print(f"blocks_area_um2 = {sum(area for _, area, _ in rows):.0f}")
    print(f"macro_area_um2 = {total:.0f}")


if __name__ == "__main__":
    sys.exit(main())
