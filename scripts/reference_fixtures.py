#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

SOURCES = {
    "pseudo_nmos_sweep": {
        "title": "Ratioed Logic: Pseudo-NMOS",
        "section": "The Low Level Is Set by a Ratio",
        "header": "| PMOS width | Low level | Static current | Static power |",
        "columns": "pmos_width_um,low_level_mv,static_current_ua",
    },
    "on_current": {
        "title": "NAND, NOR and Why NAND Wins",
        "section": "Why the NOR Is Slower to Rise",
        "header": "| Transistor, 1 µm wide | Current when fully on |",
        "columns": "device,on_current_ua",
    },
}


class Failure(Exception):
    pass


def number(text, unit, scale=1.0):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*{unit}\s*", text)
    if not match:
        raise Failure(f"'{text}' is not a value in {unit}")
    return float(match.group(1)) * scale


def section_table(text, section, header):
    """Rows of the first table under `header` inside `section`, as lists of cells."""
    start = text.find("\n" + section + "\n")
    if start < 0:
        raise Failure(f"no section '{section}'")
    at = text.find(header, start)
    if at < 0:
        raise Failure(f"section '{section}' has no table '{header}'")
    rows = []
    for line in text[at:].splitlines()[2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if not rows:
        raise Failure(f"the table '{header}' has no rows")
    return rows


def fixture_lines(name, text):
    source = SOURCES[name]
    rows = section_table(text, source["section"], source["header"])
    lines = []
    if name == "pseudo_nmos_sweep":
        for width, low, current, _ in rows:
            width_um = number(width, "µm") if "µm" in width else number(width, "nm", 1e-3)
            lines.append(f"{width_um:g},{number(low, 'mV'):g},{number(current, 'µA'):g}")
    else:
        for device, current in rows:
            lines.append(f"{device.lower()},{number(current, 'µA'):g}")
    return [
        f'# "{source["title"]}", section "{source["section"]}", copied by scripts/reference_fixtures.py',
        source["columns"],
    ] + lines


def find_document(folder, title):
    """The text of the document in `folder` whose first line is its title."""
    found = []
    for path in sorted(Path(folder).glob("*.txt")):
        try:
            text = path.read_text()
        except OSError as error:
            raise Failure(f"{path}: {error.strerror}")
        if text.splitlines()[:1] == [title]:
            found.append(text)
    if len(found) != 1:
        raise Failure(f"{folder} holds {len(found)} documents titled '{title}', not one")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies the reference documents' tables into tests/fixtures.")
    parser.add_argument("--reference", required=True, help="folder of the reference documents")
    parser.add_argument("--fixtures", default="tests/fixtures")
    arguments = parser.parse_args(argv)
    try:
        for name, source in SOURCES.items():
            lines = fixture_lines(name, find_document(arguments.reference, source["title"]))
            target = Path(arguments.fixtures) / f"{name}.csv"
            target.write_text("\n".join(lines) + "\n")
            print(f"wrote {target}")
    except Failure as failure:
        print(f"reference_fixtures: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
