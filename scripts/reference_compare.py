#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class Failure(Exception):
    pass


def read_fixture(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    comments = [line for line in lines if line.startswith("#")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if not comments or len(rows) < 2:
        raise Failure(f"{path}: no source line, header and rows")
    header = rows[0].split(",")
    table = []
    for row in rows[1:]:
        cells = row.split(",")
        if len(cells) != len(header):
            raise Failure(f"{path}: '{row}' does not have the {len(header)} columns of '{rows[0]}'")
        table.append(dict(zip(header, cells)))
    return comments[0].lstrip("# "), table


def read_figures(text):
    """The study's 'name = number' lines; any other line that names a figure fails."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise Failure(f"unparsed figure line '{line.strip()}'")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise Failure("the study printed no figure")
    return figures


def difference(ours, theirs):
    return 100.0 * (ours - theirs) / theirs


def sweep_rows(figures, table):
    widths = sorted({round(float(row["pmos_width_um"]), 3) for row in table})
    keys = sorted(key[len("current_ua_w"):] for key in figures if key.startswith("current_ua_w"))
    studied = {int(key) / 100: key for key in keys}
    if sorted(studied) != widths:
        raise Failure(f"the study ran widths {sorted(studied)} and the document gives {widths}")
    lines = ["| pfet width (um) | low level, study (mV) | document (mV) | difference (%) | static current, study (uA) | document (uA) | difference (%) |",
             "|---|---|---|---|---|---|---|"]
    for row in table:
        key = studied[round(float(row["pmos_width_um"]), 3)]
        low = figures.get(f"low_mv_w{key}")
        current = figures.get(f"current_ua_w{key}")
        if low is None or current is None:
            raise Failure(f"the study printed no low level or current for {row['pmos_width_um']} um")
        paper_low, paper_current = float(row["low_level_mv"]), float(row["static_current_ua"])
        lines.append(f"| {row['pmos_width_um']} | {low:.1f} | {paper_low:g} | {difference(low, paper_low):+.1f} "
                     f"| {current:.1f} | {paper_current:g} | {difference(current, paper_current):+.1f} |")
    return lines


def on_current_rows(figures, table):
    devices = {row["device"]: float(row["on_current_ua"]) for row in table}
    if set(devices) != {"nmos", "pmos"}:
        raise Failure(f"the document's table holds {sorted(devices)}, not nmos and pmos")
    lines = ["| device, 1 um | on-current, study (uA) | document (uA) | difference (%) |", "|---|---|---|---|"]
    for device, key in [("nmos", "nfet_on_ua"), ("pmos", "pfet_on_ua")]:
        if key not in figures:
            raise Failure(f"the study printed no {key}")
        lines.append(f"| {device} | {figures[key]:.1f} | {devices[device]:g} | {difference(figures[key], devices[device]):+.1f} |")
    ratio, paper_ratio = figures["nfet_on_ua"] / figures["pfet_on_ua"], devices["nmos"] / devices["pmos"]
    lines.append(f"| ratio | {ratio:.3f} | {paper_ratio:.3f} | {difference(ratio, paper_ratio):+.1f} |")
    return lines


STUDIES = {"pseudo_nmos_sweep": sweep_rows, "on_current": on_current_rows}


def compare(name, study_text, fixture_path):
    if name not in STUDIES:
        raise Failure(f"no comparison for study '{name}'")
    source, table = read_fixture(fixture_path)
    return [f"{name} beside {source}"] + STUDIES[name](read_figures(study_text), table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints a device study beside the reference document's table.")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("output", help="what scripts/study printed")
    parser.add_argument("--fixtures", default="tests/fixtures")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.output).read_text()
        lines = compare(arguments.study, text, Path(arguments.fixtures) / f"{arguments.study}.csv")
    except OSError as error:
        print(f"reference_compare: {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    except Failure as failure:
        print(f"reference_compare: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
