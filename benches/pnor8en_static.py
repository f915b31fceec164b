#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "ke12_pnor8en_1"
PORTS = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "EN", "VGND", "VNB", "VPB", "VPWR", "Y"]
STATE = {"A0": True, "A1": False, "A2": False, "A3": False, "A4": False,
         "A5": False, "A6": False, "A7": False, "EN": True}
ROOT = Path(__file__).resolve().parent.parent
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BenchError(Exception):
    pass


# CONDITION EVALUATOR

def tokens(condition):
    found = []
    position = 0
    while position < len(condition):
        character = condition[position]
        if character.isspace():
            position += 1
        elif character in "!&|()":
            found.append(character)
            position += 1
        else:
            match = re.match(r"[A-Za-z_][A-Za-z0-9_]*", condition[position:])
            if not match:
                raise BenchError(f"unparsed condition {condition!r}: unexpected {character!r}")
            found.append(match.group())
            position += match.end()
    return found


def evaluate(condition, state):
    items = tokens(condition)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    def both():
        value = negation()
        while peek() == "&":
            take()
            value = negation() and value
        return value

    def negation():
        if peek() == "!":
            take()
            return not negation()
        return operand()

    def operand():
        item = peek()
        if item is None:
            raise BenchError(f"unparsed condition {condition!r}: ends early")
        take()
        if item == "(":
            value = either()
            if peek() != ")":
                raise BenchError(f"unparsed condition {condition!r}: unbalanced parenthesis")
            take()
            return value
        if item in "!&|)":
            raise BenchError(f"unparsed condition {condition!r}: unexpected {item!r}")
        if item not in state:
            raise BenchError(f"unparsed condition {condition!r}: no input pin {item}")
        return state[item]

    value = either()
    if peek() is not None:
        raise BenchError(f"unparsed condition {condition!r}: unexpected {peek()!r}")
    return value


# LIBERTY READER

def number(text, what):
    try:
        value = float(text.strip().strip('"'))
    except ValueError:
        raise BenchError(f"unparsed {what} {text.strip()!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"unparsed {what} {text.strip()!r}")
    return value


def attribute(body, name):
    match = re.search(r"(?<![A-Za-z0-9_])" + name + r"\s*:\s*([^;]*);", body)
    return match.group(1).strip() if match else None


def block(text, opening):
    # Braces inside quoted strings would throw the count, so they are skipped.
    depth = 0
    quoted = False
    for position in range(opening, len(text)):
        character = text[position]
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise BenchError("unbalanced braces in the Liberty file")


def groups(body, kind):
    found = []
    depth = 0
    pattern = re.compile(r"(?<![A-Za-z0-9_])" + kind + r"\s*\(([^)]*)\)\s*\{")
    quoted = False
    position = 0
    while position < len(body):
        character = body[position]
        match = pattern.match(body, position) if depth == 0 and not quoted else None
        if match:
            inner = block(body, match.end() - 1)
            found.append((match.group(1).strip().strip('"'), inner))
            position = match.end() + len(inner) + 1
            continue
        if character == '"':
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
        position += 1
    return found


def power_unit(text):
    unit = attribute(text, "leakage_power_unit")
    if unit is None:
        raise BenchError("no leakage_power_unit in the Liberty header")
    match = re.fullmatch(r'"?\s*([0-9.]+)\s*([fpnum]?)W\s*"?', unit)
    if not match:
        raise BenchError(f"unparsed leakage_power_unit {unit!r}")
    return number(match.group(1), "leakage_power_unit") * PREFIXES[match.group(2)]


def liberty_power(path, cell, state):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no Liberty file {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    library = groups(text, "library")
    if not library:
        raise BenchError(f"no library group in {path}")
    header = library[0][1]
    unit = power_unit(header)

    cells = [body for name, body in groups(header, "cell") if name == cell]
    if not cells:
        raise BenchError(f"no cell {cell} in {path}")

    # LEAKAGE GROUPS
    # A group without a when condition is the cell's default and holds in no particular state.
    values = []
    for _, body in groups(cells[0], "leakage_power"):
        condition = attribute(body, "when")
        if condition is None:
            continue
        if not evaluate(condition.strip('"'), state):
            continue
        value = attribute(body, "value")
        if value is None:
            raise BenchError(f"no value in the leakage group of {cell} when {condition}")
        values.append((condition, number(value, f"leakage value of {cell} when {condition}")))

    if not values:
        raise BenchError(f"no leakage group of {cell} holds in {describe(state)}")
    for condition, value in values[1:]:
        if value != values[0][1]:
            raise BenchError(f"leakage groups of {cell} disagree in {describe(state)}: "
                             f"{values[0][1]:g} when {values[0][0]}, {value:g} when {condition}")
    return values[0][1] * unit


def describe(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in state.items())


# SIMULATION

def deck(header, netlist, vdd, state):
    levels = {pin: ("vhigh" if high else "0") for pin, high in state.items()}
    nodes = {**levels, "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    return "\n".join([
        f"* {CELL} static supply power, {describe(state)}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"VPWR vpwr 0 {vdd}",
        f"VHIGH vhigh 0 {vdd}",
        "xdut " + " ".join(nodes[port] for port in PORTS) + f" {CELL}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let supply = -i(vpwr)",
        'echo "supply_current_a = $&supply"',
        ".endc",
        "",
        ".end",
        "",
    ])


def simulate(folder, text):
    path = Path(folder) / "pnor8en_static.sp"
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    output = run.stdout + run.stderr
    (Path(folder) / "pnor8en_static.log").write_text(output)

    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if run.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {run.returncode}"
        raise BenchError(f"ngspice failed ({reason}), see pnor8en_static.log")
    match = re.search(r"^supply_current_a = (\S+)\s*$", output, re.M)
    if not match:
        raise BenchError("no supply current in the ngspice output, see pnor8en_static.log")
    return number(match.group(1), "supply current")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")

    liberty = liberty_power(ROOT / "lib" / f"ke12__{corner}.lib", CELL, STATE)
    current = simulate(folder, deck(header, netlist, vdd, STATE))
    static = vdd * current
    if static <= 0:
        raise BenchError(f"simulated supply power {static:g} W is not positive")

    print(f"static_power_uw = {static * 1e6:.6g}")
    print(f"liberty_power_uw = {liberty * 1e6:.6g}")
    print(f"leakage_error_pct = {abs(liberty - static) / static * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pnor8en_static: {error}", file=sys.stderr)
        sys.exit(1)
