#!/usr/bin/env python3

import argparse
import os
import re
import sys
from pathlib import Path

KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


class Failure(Exception):
    pass


# LIBERTY

class Group:
    def __init__(self, name, arguments):
        self.name = name
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def children(self, name, argument=None):
        return [group for group in self.groups
                if group.name == name and (argument is None or group.arguments[:1] == [argument])]

    def child(self, name, argument=None):
        found = self.children(name, argument)
        if len(found) != 1:
            what = f"{name} ({argument})" if argument else name
            raise Failure(f"{self.name} ({', '.join(self.arguments)}) has {len(found)} groups {what}, not one")
        return found[0]


TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise Failure(f"unreadable Liberty text at character {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        found.append(token)
    return found


def parse(text):
    words = tokens(text)
    root = Group("root", [])
    stack = [root]
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(words):
            raise Failure("the Liberty text ends inside a group")
        word = words[index]
        if expected is not None and word != expected:
            raise Failure(f"expected '{expected}' but found '{word}' in the Liberty text")
        index += 1
        return word

    while index < len(words):
        word = take()
        if word == "}":
            if len(stack) == 1:
                raise Failure("a '}' closes no group")
            stack.pop()
            continue
        following = take()
        if following == ":":
            value = take()
            take(";")
            stack[-1].attributes[word] = value.strip('"')
        elif following == "(":
            arguments = []
            while words[index] != ")":
                value = take()
                if value != ",":
                    arguments.append(value.strip('"'))
            take(")")
            after = take()
            if after == "{":
                group = Group(word, arguments)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].attributes[word] = arguments
            else:
                raise Failure(f"'{word}' is followed by '{after}'")
        else:
            raise Failure(f"'{word}' is followed by '{following}'")
    if len(stack) != 1:
        raise Failure("the Liberty text ends inside a group")
    libraries = root.children("library")
    if len(libraries) != 1:
        raise Failure("the text holds no library group")
    return libraries[0]


def read(path):
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    except Failure as failure:
        raise Failure(f"{path}: {failure}")


def numbers(group, name):
    if name not in group.attributes:
        raise Failure(f"{group.name} has no {name}")
    rows = []
    for row in group.attributes[name]:
        try:
            rows.append([float(value) for value in row.split(",")])
        except ValueError:
            raise Failure(f"{group.name}: '{row}' is not a list of numbers")
    return rows


# TABLES

def between(index, value, what):
    """Position of value in an ascending index: the interval and the fraction across it."""
    if len(index) == 1:
        if value != index[0]:
            raise Failure(f"{what} {value} is off the one-point index {index[0]}")
        return 0, 0.0
    if value < index[0] or value > index[-1]:
        raise Failure(f"{what} {value} lies outside the table's index {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            low, high = index[position], index[position + 1]
            return position, (value - low) / (high - low)
    raise Failure(f"{what} index is not ascending")


def lookup(table, first, second=None):
    """Bilinear value of a Liberty table at index_1 = first and index_2 = second."""
    slews = numbers(table, "index_1")[0]
    values = numbers(table, "values")
    if second is None:
        row = values[0] if len(values) == 1 else [line[0] for line in values]
        if len(row) != len(slews):
            raise Failure(f"{table.name}: {len(row)} values for {len(slews)} index points")
        position, fraction = between(slews, first, "index_1")
        return row[position] if fraction == 0.0 else row[position] * (1 - fraction) + row[position + 1] * fraction
    loads = numbers(table, "index_2")[0]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise Failure(f"{table.name}: the values are not {len(slews)} rows of {len(loads)}")
    i, u = between(slews, first, "index_1")
    j, v = between(loads, second, "index_2")
    i1 = min(i + 1, len(slews) - 1)
    j1 = min(j + 1, len(loads) - 1)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i1][j]
            + (1 - u) * v * values[i][j1] + u * v * values[i1][j1])


# FIGURES

def cell_of(library, name):
    return library.child("cell", name)


def arc(cell, output, related):
    timings = [timing for timing in cell.child("pin", output).children("timing")
               if timing.attributes.get("related_pin") == related and "when" not in timing.attributes]
    if len(timings) != 1:
        raise Failure(f"{cell.arguments[0]} has {len(timings)} unconditional arcs {related} to {output}, not one")
    return timings[0]


def power(cell, pin, related=None):
    groups = [group for group in cell.child("pin", pin).children("internal_power")
              if group.attributes.get("related_pin") == related and "when" not in group.attributes]
    if len(groups) != 1:
        raise Failure(f"{cell.arguments[0]} pin {pin} has {len(groups)} unconditional internal_power groups, not one")
    return groups[0]


def constraint(cell, kind, edge, clock, data):
    timings = [timing for timing in cell.child("pin", "D").children("timing")
               if timing.attributes.get("timing_type") == kind]
    if len(timings) != 1:
        raise Failure(f"{cell.arguments[0]} has {len(timings)} {kind} groups on D, not one")
    return lookup(timings[0].child(f"{edge}_constraint"), clock, data)


def pulse(cell, level, slew):
    """Least CLK pulse width: the attribute, or the kit's min_pulse_width table."""
    clock = cell.child("pin", "CLK")
    attribute = f"min_pulse_width_{level}"
    if attribute in clock.attributes:
        return float(clock.attributes[attribute])
    timings = [timing for timing in clock.children("timing") if timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(timings) != 1:
        raise Failure(f"{cell.arguments[0]} states no least {level} pulse of CLK")
    return lookup(timings[0].child("rise_constraint" if level == "high" else "fall_constraint"), slew)


def flop_figures(library, name, slew, load, vdd):
    """The flop's figures at one clock and data transition (ns) and load on Q and Q_N (pF)."""
    cell = cell_of(library, name)
    clock_q = arc(cell, "Q", "CLK")
    clock_rise = power(cell, "CLK")
    data = power(cell, "D")
    q = power(cell, "Q", "CLK")
    q_n = power(cell, "Q_N", "CLK")
    held = lookup(clock_rise.child("rise_power"), slew) + lookup(clock_rise.child("fall_power"), slew)
    toggle_up = (held + lookup(data.child("rise_power"), slew) + lookup(q.child("rise_power"), slew, load)
                 + lookup(q_n.child("fall_power"), slew, load) + load * vdd * vdd)
    toggle_down = (held + lookup(data.child("fall_power"), slew) + lookup(q.child("fall_power"), slew, load)
                   + lookup(q_n.child("rise_power"), slew, load) + load * vdd * vdd)
    return {
        "area_um2": float(cell.attributes["area"]),
        "clock_q_rise_ps": 1000 * lookup(clock_q.child("cell_rise"), slew, load),
        "clock_q_fall_ps": 1000 * lookup(clock_q.child("cell_fall"), slew, load),
        "setup_rise_ps": 1000 * constraint(cell, "setup_rising", "rise", slew, slew),
        "setup_fall_ps": 1000 * constraint(cell, "setup_rising", "fall", slew, slew),
        "hold_rise_ps": 1000 * constraint(cell, "hold_rising", "rise", slew, slew),
        "hold_fall_ps": 1000 * constraint(cell, "hold_rising", "fall", slew, slew),
        "pulse_high_ps": 1000 * pulse(cell, "high", slew),
        "pulse_low_ps": 1000 * pulse(cell, "low", slew),
        "held_cycle_fJ": 1000 * held,
        "toggle_cycle_fJ": 1000 * (toggle_up + toggle_down) / 2,
    }


ROWS = [
    ("area_um2", "area (um2)", 3),
    ("clock_q_rise_ps", "clock to Q rising (ps)", 1),
    ("clock_q_fall_ps", "clock to Q falling (ps)", 1),
    ("setup_rise_ps", "setup, D rising (ps)", 1),
    ("setup_fall_ps", "setup, D falling (ps)", 1),
    ("hold_rise_ps", "hold, D rising (ps)", 1),
    ("hold_fall_ps", "hold, D falling (ps)", 1),
    ("pulse_high_ps", "least CLK high pulse (ps)", 1),
    ("pulse_low_ps", "least CLK low pulse (ps)", 1),
    ("held_cycle_fJ", "energy of a cycle with Q held (fJ)", 1),
    ("toggle_cycle_fJ", "energy of a cycle with D and Q toggling, mean of both senses (fJ)", 1),
]


def flop_table(corners, slew, load):
    lines = ["| figure | " + " | ".join(f"ke12_dff_1, {name} | dfxbp_1, {name}" for name, _, _, _ in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    figures = []
    for name, our_path, kit_path, vdd in corners:
        figures.append((flop_figures(read(our_path), "ke12_dff_1", slew, load, vdd),
                        flop_figures(read(kit_path), "sky130_fd_sc_hd__dfxbp_1", slew, load, vdd)))
    for key, label, digits in ROWS:
        cells = []
        for mine, theirs in figures:
            cells += [f"{mine[key]:.{digits}f}", f"{theirs[key]:.{digits}f}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# EVERY CELL

# (ours, kit's nearest, input, our output, kit's output)
PAIRS = [
    ("ke12_inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y", "Y"),
    ("ke12_inv_4", "sky130_fd_sc_hd__inv_4", "A", "Y", "Y"),
    ("ke12_buf_2", "sky130_fd_sc_hd__buf_2", "A", "X", "X"),
    ("ke12_nor2b_1", "sky130_fd_sc_hd__nor2b_1", "A", "Y", "Y"),
    ("ke12_dlytrim_1", "sky130_fd_sc_hd__inv_2", "A", "Y", "Y"),
    ("ke12_pnor8en_1", "sky130_fd_sc_hd__nor4b_1", "A0", "Y", "Y"),
    ("ke12_dff_1", "sky130_fd_sc_hd__dfxbp_1", "CLK", "Q", "Q"),
]


def arc_figures(library, name, related, output, slew, load):
    """Area, delays, output slews (ps) and mean internal energy per output edge (fJ) of one arc."""
    cell = cell_of(library, name)
    timing = arc(cell, output, related)
    energy = power(cell, output, related)
    return {
        "area": float(cell.attributes["area"]),
        "rise": 1000 * lookup(timing.child("cell_rise"), slew, load),
        "fall": 1000 * lookup(timing.child("cell_fall"), slew, load),
        "rise_slew": 1000 * lookup(timing.child("rise_transition"), slew, load),
        "fall_slew": 1000 * lookup(timing.child("fall_transition"), slew, load),
        "energy": 1000 * (lookup(energy.child("rise_power"), slew, load) + lookup(energy.child("fall_power"), slew, load)) / 2,
    }


def cells_table(our_path, kit_path, slew, load, pairs=PAIRS):
    ours, kit = read(our_path), read(kit_path)
    present = {group.arguments[0] for group in ours.children("cell")}
    lines = ["| ke12 cell | kit cell | arc | area (um2) | delay rise (ps) | delay fall (ps) | slew rise (ps) | slew fall (ps) | energy (fJ) |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for name, kit_name, related, output, kit_output in pairs:
        if name not in present:
            missing.append(name)
            continue
        mine = arc_figures(ours, name, related, output, slew, load)
        theirs = arc_figures(kit, kit_name, related if related != "A0" else "A", kit_output, slew, load)
        cells = [f"{mine[key]:.{3 if key == 'area' else 1}f} / {theirs[key]:.{3 if key == 'area' else 1}f}"
                 for key in ["area", "rise", "fall", "rise_slew", "fall_slew", "energy"]]
        lines.append(f"| {name} | {kit_name.replace('sky130_fd_sc_hd__', '')} | {related} to {output} | " + " | ".join(cells) + " |")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints ke12 cells beside the kit's nearest from the Liberty files of each corner.")
    parser.add_argument("--lib", default="lib", help="folder of the ke12 Liberty files")
    parser.add_argument("--slew", type=float, default=0.05, help="clock and data transition, ns (20 to 80%%)")
    parser.add_argument("--load", type=float, default=0.005, help="load on Q and Q_N, pF")
    parser.add_argument("--cells", action="store_true", help="every ke12 cell beside the kit's nearest, one table per corner")
    arguments = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("compare_kit: PDK_ROOT is not set", file=sys.stderr)
        return 1
    corners = []
    for name, vdd in [("tt_025C_1v80", 1.8), ("ss_100C_1v60", 1.6)]:
        kit = KIT_LIBERTY.replace("$PDK_ROOT", root).format(corner=name)
        corners.append((name, f"{arguments.lib}/ke12__{name}.lib", kit, vdd))
    try:
        if arguments.cells:
            for name, our_path, kit_path, _ in corners:
                lines, missing = cells_table(our_path, kit_path, arguments.slew, arguments.load)
                print(f"{name}: {our_path} beside {kit_path}, at {arguments.slew} ns input transition and {arguments.load} pF")
                print("\n".join(lines))
                for cell in missing:
                    print(f"{cell}: not in {our_path}")
                print()
            return 0
        print(flop_table(corners, arguments.slew, arguments.load))
    except Failure as failure:
        print(f"compare_kit: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
