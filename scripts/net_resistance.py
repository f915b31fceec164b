#!/usr/bin/env python3
"""Resistance from each net's port node to every transistor terminal on that net, in a netlist
extracted with resistance.

Magic splits a net into nodes named after it (Y, Y__a_63_55t0, ...) joined by resistors, and
keeps the node named as the net itself where its label lies, which is where a pin or a rail is
reached from outside. For each net that has resistors, this prints the effective resistance
(the resistor network solved with the port node at 0 V) from that node to each drain, gate and
source on the net, the largest first.

    python3 scripts/net_resistance.py NETLIST [--top N] [--net NAME ...]
"""

import argparse
import sys
from pathlib import Path


class Failure(Exception):
    pass


def base(node):
    return node.split("__")[0]


def read(path):
    """Resistors as (a, b, ohm) and transistor terminals as (device, role, node)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error}")
    resistors = []
    terminals = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "R":
            if len(words) < 4:
                raise Failure(f"{path}:{number}: a resistor line needs two nodes and a value: {line}")
            try:
                ohm = float(words[3])
            except ValueError:
                raise Failure(f"{path}:{number}: resistor value '{words[3]}' is not a number")
            if not ohm > 0 or ohm == float("inf"):
                raise Failure(f"{path}:{number}: resistor value {ohm} is not a positive finite number")
            resistors.append((words[1], words[2], ohm))
        elif head == "X" and any("fet" in word for word in words):
            if len(words) < 6:
                raise Failure(f"{path}:{number}: a transistor line needs four nodes and a model: {line}")
            for role, node in zip("dgs", words[1:4]):
                terminals.append((words[0], role, node))
    if not resistors:
        raise Failure(f"{path}: no resistors; was it extracted with resistance?")
    return resistors, terminals


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular matrix fails."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise Failure("the resistor network leaves a node with no path to the port")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for index in range(column, size + 1):
                    rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def resistances(resistors, terminals, nets=None):
    """(ohm, net, device, role) for every terminal on a net with resistors."""
    by_net = {}
    for a, b, ohm in resistors:
        if base(a) != base(b):
            raise Failure(f"a resistor joins {a} and {b}, which belong to different nets")
        by_net.setdefault(base(a), []).append((a, b, ohm))
    wanted = set(nets) if nets else set(by_net)
    missing = wanted - set(by_net)
    if missing:
        raise Failure(f"no resistors on {', '.join(sorted(missing))}")
    found = []
    for net in sorted(wanted):
        network = by_net[net]
        nodes = sorted({node for a, b, _ in network for node in (a, b)})
        if net not in nodes:
            raise Failure(f"net {net} has resistors but no port node named {net}")
        others = [node for node in nodes if node != net]
        index = {node: position for position, node in enumerate(others)}
        on_net = [(device, role, node) for device, role, node in terminals if node in index]
        # one solve per terminal node: inject 1 A there, read its voltage
        conductance = [[0.0] * len(others) for _ in others]
        for a, b, ohm in network:
            g = 1.0 / ohm
            for node, other in ((a, b), (b, a)):
                if node in index:
                    conductance[index[node]][index[node]] += g
                    if other in index:
                        conductance[index[node]][index[other]] -= g
        for node in sorted({node for _, _, node in on_net}):
            current = [0.0] * len(others)
            current[index[node]] = 1.0
            ohm = solve(conductance, current)[index[node]]
            for device, role, terminal in on_net:
                if terminal == node:
                    found.append((ohm, net, device, role))
    found.sort(key=lambda item: (-item[0], item[1], item[2], item[3]))
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--top", type=int, default=20)
    parser.add_argument("--net", action="append")
    options = parser.parse_args(arguments)
    if options.top < 1:
        raise Failure("--top takes a positive count")
    resistors, terminals = read(options.netlist)
    found = resistances(resistors, terminals, options.net)
    if not found:
        raise Failure(f"{options.netlist}: no transistor terminal lies on a net with resistors")
    print(f"{'ohm':>9}  net       terminal")
    for ohm, net, device, role in found[:options.top]:
        print(f"{ohm:9.1f}  {net:<9} {device}.{role}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"net_resistance: {failure}", file=sys.stderr)
        sys.exit(1)
