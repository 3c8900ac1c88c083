#!/usr/bin/env python3
"""Series resistance of the core's input and g paths in a netlist extracted with wire resistance."""
import argparse
import re
import sys
from collections import defaultdict

import numpy as np


class NetlistError(Exception):
    pass


def read_netlist(path):
    """Resistors (a, b, ohm) and transistors (drain, gate, source) of a flat extracted netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error}")
    resistors, transistors = [], []
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise NetlistError(f"{path}:{number}: unreadable resistor: {line.strip()}")
            if value < 0:
                raise NetlistError(f"{path}:{number}: negative resistor: {line.strip()}")
            resistors.append((fields[1], fields[2], value))
        elif kind == "X" and len(fields) >= 6 and "fet" in fields[5]:
            transistors.append((fields[1], fields[2], fields[3]))
    if not resistors:
        raise NetlistError(f"{path}: no resistors, so it was not extracted with resistance")
    return resistors, transistors


def path_resistance(resistors, start, end):
    """Resistance between two groups of nodes, each group shorted together."""
    start, end = set(start), set(end)
    if not start or not end:
        raise NetlistError("an end of the path has no nodes")
    if start & end:
        raise NetlistError(f"the ends share nodes: {sorted(start & end)}")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | start | end)

    # one node for each end, then nodal analysis with the end grounded
    merged = {node: ("start" if node in start else "end" if node in end else node) for node in nodes}
    names = sorted(set(merged.values()) - {"end"})
    row = {name: number for number, name in enumerate(names)}
    conductance = np.zeros((len(names), len(names)))
    for a, b, ohm in resistors:
        a, b = merged[a], merged[b]
        if a == b:
            continue
        g = 1.0 / max(ohm, 1e-9)
        for node, other in ((a, b), (b, a)):
            if node != "end":
                conductance[row[node], row[node]] += g
                if other != "end":
                    conductance[row[node], row[other]] -= g
    current = np.zeros(len(names))
    current[row["start"]] = 1.0
    # nodes with no path to the end make the matrix singular; leave them out
    reach = _reachable(resistors, merged)
    keep = [row[name] for name in names if name in reach]
    if row["start"] not in keep:
        raise NetlistError("no resistive path joins the two ends")
    sub = conductance[np.ix_(keep, keep)]
    voltage = np.linalg.solve(sub, current[keep])
    return float(voltage[keep.index(row["start"])])


def _reachable(resistors, merged):
    links = defaultdict(set)
    for a, b, _ in resistors:
        links[merged[a]].add(merged[b])
        links[merged[b]].add(merged[a])
    seen, stack = {"end"}, ["end"]
    while stack:
        for other in links[stack.pop()]:
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def spread_pct(values):
    """Largest over smallest, less one, in percent."""
    if not values:
        raise NetlistError("no paths")
    return (max(values) / min(values) - 1.0) * 100.0


def core_paths(resistors, transistors, side):
    """Per unit of one side: main switch's sources to the steering sources; and vin to the main drains."""
    samp, vin, gate = f"samp_{side}", f"vin{side}", f"xboot{side}_gate"

    def on(net, node):
        return node == net or node.startswith(net + "__")

    main_sources, main_drains = set(), set()
    steering = defaultdict(set)
    for drain, gate_node, source in transistors:
        ends = (drain, source)
        if on(gate, gate_node) and any(on(samp, n) for n in ends) and any(on(vin, n) for n in ends):
            main_sources |= {n for n in ends if on(samp, n)}
            main_drains |= {n for n in ends if on(vin, n)}
        elif re.match(r"phi_t\d", gate_node) and any(on(samp, n) for n in ends):
            unit = [n for n in ends if not on(samp, n)][0].split("__")[0]
            steering[unit] |= {n for n in ends if on(samp, n)}
    if not main_sources or not steering:
        raise NetlistError(f"side {side}: the main switch or the steering switches were not found")
    units = {unit: path_resistance(resistors, main_sources, nodes) for unit, nodes in sorted(steering.items())}
    return units, path_resistance(resistors, {vin}, main_drains)


def g_paths(resistors, transistors, side):
    """Per unit of one side: the g port to the unit's sharing switch."""
    port = f"g{side}"

    def on(node):
        return node == port or node.startswith(port + "__")

    sharing = defaultdict(set)
    for drain, gate_node, source in transistors:
        if not re.match(r"phi_h[ab]", gate_node):
            continue
        for end, other in ((drain, source), (source, drain)):
            if on(end):
                sharing[other.split("__")[0]].add(end)
    if not sharing:
        raise NetlistError(f"side {side}: no sharing switch on {port}")
    return {unit: path_resistance(resistors, {port}, nodes) for unit, nodes in sorted(sharing.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="agas_core extracted with parasitics = \"rc\"")
    args = parser.parse_args()
    try:
        resistors, transistors = read_netlist(args.netlist)
        for side in "pn":
            units, vin = core_paths(resistors, transistors, side)
            for unit, ohm in units.items():
                print(f"{unit}: samp {ohm:.3f} ohm, with vin {ohm + vin:.3f} ohm")
            print(f"vin{side} to the main switch's drains: {vin:.3f} ohm")
            print(f"side {side}: spread {spread_pct(list(units.values())):.3f} %")
        for side in "pn":
            units = g_paths(resistors, transistors, side)
            for unit, ohm in units.items():
                print(f"{unit}: g{side} {ohm:.3f} ohm")
            print(f"g{side}: spread {spread_pct(list(units.values())):.3f} %")
    except NetlistError as error:
        sys.exit(f"path_resistance: {error}")


if __name__ == "__main__":
    main()
