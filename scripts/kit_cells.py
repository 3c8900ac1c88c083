#!/usr/bin/env python3
"""Extract the kit cells of the mapped sequencer from the kit's own layouts, with junction areas and wiring capacitance."""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from map_sequencer import kit_subckts

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "sequencer" / "agas_sequencer.spice"
BUILD = ROOT / "build" / "kit_cells"
TARGET = BUILD / "sky130_fd_sc_hd_extracted.spice"
LIBRARY = "sky130_fd_sc_hd"
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
JUNCTIONS = ("ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def kit_paths():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    paths = {
        "spice": kit / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice",
        "mag": kit / "libs.ref" / LIBRARY / "mag",
        "magicrc": kit / "libs.tech" / "magic" / "sky130A.magicrc",
    }
    for path in paths.values():
        if not path.exists():
            raise ExtractionError(f"kit file not found: {path}")
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not installed")
    return paths


def used_cells(netlist):
    if not netlist.is_file():
        raise ExtractionError(f"{netlist} is missing; run scripts/map_sequencer.py first")
    found = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            if not words[-1].startswith(LIBRARY + "__"):
                raise ExtractionError(f"{netlist.name}: instance {words[0]} is not a {LIBRARY} cell ({words[-1]})")
            found.add(words[-1])
    if not found:
        raise ExtractionError(f"{netlist.name} instantiates no kit cell")
    return sorted(found)


def value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf]?)", word.lower())
    if not match:
        raise ExtractionError(f"{word!r} is not a number")
    return float(match[1]) * SCALES[match[2]]


def subcircuits(text):
    """{name: (pins, [element words])}, continuation lines joined."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            if current in found:
                raise ExtractionError(f".subckt {current} is defined twice")
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            found[current][1].append(words)
    return found


def transistors(elements, cell, source):
    """Each device as (model, W, L, gate, {terminals}, bulk), with its own parameters. A tie cell's
    poly resistors have no gate or bulk."""
    found = []
    for words in elements:
        if words[0][0].upper() != "X":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) == 5 and re.fullmatch(r"sky130_fd_pr__\w*fet\w*", nodes[4]):
            drain, gate, source_node, bulk, model = nodes
            terminals = (drain, source_node)
        elif len(nodes) == 3 and re.fullmatch(r"sky130_fd_pr__res_\w+", nodes[2]):
            gate = bulk = None
            *terminals, model = nodes
        else:
            raise ExtractionError(f"{source}: {cell} has an element that is not a kit transistor or resistor: {' '.join(words)}")
        key = (model, round(value(parameters["w"]), 4), round(value(parameters["l"]), 4),
               gate, frozenset(terminals), bulk)
        found.append((key, parameters))
    return found


def extract(cells, paths):
    """Run Magic once over every cell, writing one SPICE file a cell into build/kit_cells/magic."""
    work = BUILD / "magic"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = [f"extract path {work}", "extract do local"]
    for cell in cells:
        if not (paths["mag"] / f"{cell}.mag").is_file():
            raise ExtractionError(f"the kit has no layout {cell}.mag")
        script += [
            f"load {paths['mag'] / cell}",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            f"ext2spice -o {work / (cell + '.spice')}",
        ]
    script.append("quit -noprompt")
    (work / "extract.tcl").write_text("\n".join(script) + "\n")
    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]), str(work / "extract.tcl")],
            cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            env=dict(os.environ, MAGTYPE="mag"),
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?m)^(Error|.*\berror\b)", text):
        raise ExtractionError(f"magic failed (exit {result.returncode}), see {log}")
    version = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout.strip()
    return work, version or "of unknown version"


def checked_cell(cell, work, kit):
    """The extracted .subckt text, after checking it against the kit's SPICE of the same cell."""
    path = work / f"{cell}.spice"
    if not path.is_file():
        raise ExtractionError(f"magic wrote no netlist for {cell}, see {work / 'magic.log'}")
    extracted = subcircuits(path.read_text())
    if list(extracted) != [cell]:
        raise ExtractionError(f"{path.name} holds {sorted(extracted)}, not exactly {cell}")
    pins, elements = extracted[cell]
    kit_pins, kit_elements = kit[cell]
    if pins != kit_pins:
        raise ExtractionError(f"{cell}: extracted pins {' '.join(pins)} differ from the kit's {' '.join(kit_pins)}")

    # same transistors on the same nets as the kit's SPICE
    ours = transistors(elements, cell, path.name)
    theirs = transistors(kit_elements, cell, "kit SPICE")
    if Counter(key for key, _ in ours) != Counter(key for key, _ in theirs):
        missing = Counter(key for key, _ in theirs) - Counter(key for key, _ in ours)
        extra = Counter(key for key, _ in ours) - Counter(key for key, _ in theirs)
        raise ExtractionError(f"{cell}: extracted transistors differ from the kit's SPICE "
                              f"(kit only: {sorted(missing)[:3]}, layout only: {sorted(extra)[:3]})")
    for key, parameters in ours:
        if key[3] is None:
            continue
        absent = [name for name in JUNCTIONS if name not in parameters]
        if absent:
            raise ExtractionError(f"{cell}: a {key[0]} has no {', '.join(absent)}")

    # Magic writes the capacitors in no fixed order, so they are sorted and renumbered for a repeatable file.
    lines = [f".subckt {cell} {' '.join(pins)}"]
    wiring = []
    for words in elements:
        if words[0][0].upper() == "C":
            if value(words[3]) != 0:
                wiring.append((*sorted(words[1:3]), words[3]))
        elif words[0][0].upper() == "X":
            lines.append(" ".join(words))
        else:
            raise ExtractionError(f"{cell}: unexpected element {' '.join(words)}")
    lines += [f"C{index} {first} {second} {farads}" for index, (first, second, farads) in enumerate(sorted(wiring))]
    lines.append(f".ends {cell}")
    return lines, len(ours), len(wiring)


def check_target(cells, kit):
    """Read the written file back and hold every .subckt line to the kit's pin order."""
    written = subcircuits(TARGET.read_text())
    for cell in cells:
        if cell not in written:
            raise ExtractionError(f"{TARGET.name} lacks {cell}")
        if written[cell][0] != kit[cell][0]:
            raise ExtractionError(f"{TARGET.name}: pin order of {cell} is {' '.join(written[cell][0])}, "
                                  f"the kit's is {' '.join(kit[cell][0])}")
    if sorted(written) != cells:
        raise ExtractionError(f"{TARGET.name} holds cells the sequencer does not use: {sorted(set(written) - set(cells))}")


def main():
    try:
        paths = kit_paths()
        cells = used_cells(SEQUENCER)
        kit_text = paths["spice"].read_text()
        kit = {name: entry for name, entry in subcircuits(kit_text).items() if name in cells}
        pins = {name: pins for name, (pins, _) in kit_subckts(paths["spice"]).items()}
        for cell in cells:
            if cell not in kit:
                raise ExtractionError(f"the kit SPICE has no .subckt {cell}")
            if pins[cell] != kit[cell][0]:
                raise ExtractionError(f"two readings of the kit's pins of {cell} disagree")
        work, version = extract(cells, paths)

        lines = [f"* Generated by scripts/kit_cells.py from the kit's {LIBRARY} layouts with Magic {version}. Do not edit.",
                 "* Transistors with junction areas and perimeters, and the cells' own wiring capacitance."]
        devices = capacitors = 0
        for cell in cells:
            body, count, wiring = checked_cell(cell, work, kit)
            devices += count
            capacitors += wiring
            lines += ["", *body]
        TARGET.write_text("\n".join(lines) + "\n")
        check_target(cells, kit)
    except (ExtractionError, OSError) as error:
        TARGET.unlink(missing_ok=True)
        sys.stderr.write(f"kit_cells: {error}\n")
        return 1
    print(f"kit_cells: {len(cells)} cells, {devices} devices and {capacitors} wiring capacitors "
          f"written to {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
