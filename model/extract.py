"""Unit capacitors of the drawn core, taken from its extracted netlist for an AC run."""
import re

UNIT_NODE = re.compile(r"^xbank_([ab])([pn])_unit_([0-3])$")
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")


class ExtractError(ValueError):
    """A netlist that does not hold the drawn core as expected."""


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined, comments dropped."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            body = [line]
        elif inside:
            body.append(line)
            if words[0].lower() == ".ends":
                return body
    raise ExtractError(f"no complete .subckt {name} in the netlist")


def device_nodes(line):
    """Nodes of an X or C line, and the index of the MOS gate among them (None if no MOS)."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "C":
        return words[1:3], None
    if kind == "X":
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        model = nodes.pop()
        return nodes, (1 if MOS_MODEL.match(model) and len(nodes) == 4 else None)
    return [], None


def unit_devices(text):
    """Each unit node of the flat extracted core, with the X and C lines that touch it."""
    body = subcircuit(text, "agas_core")
    units = {}
    for line in body[1:-1]:
        nodes, _ = device_nodes(line)
        for node in set(nodes):
            match = UNIT_NODE.match(node)
            if match:
                bank, side, index = match.groups()
                units.setdefault((side, bank, int(index)), []).append(line)
    if len(units) != 16:
        raise ExtractError(f"found {len(units)} unit nodes in agas_core, expected 16 (is the core extracted and flat?)")
    for key, lines in units.items():
        if not any("cap_mim" in line for line in lines):
            raise ExtractError(f"unit {key} has no MIM capacitor")
    return units


def unit_circuit(key, lines):
    """SPICE lines that hold one unit node with every device on it; other nodes sit at vcm, gates at 0."""
    side, bank, index = key
    tag = f"{side}{bank}{index}"
    node = f"xbank_{bank}{side}_unit_{index}"
    out = [f"vunit_{tag} unit_{tag} 0 dc {{vcm}} ac 1"]
    for number, line in enumerate(lines):
        words = line.split()
        nodes, gate = device_nodes(line)
        mapped = []
        for position, name in enumerate(nodes):
            if name == node:
                mapped.append(f"unit_{tag}")
            elif name == "vss" or position == gate:
                mapped.append("0")
            else:
                mapped.append("quiet")
        kind = words[0][0].upper()
        rest = words[1 + len(nodes):]
        out.append(f"{kind}{tag}_{number} " + " ".join(mapped + rest))
    return out
