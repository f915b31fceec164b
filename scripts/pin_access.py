#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TECH_LEF = "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
TRACKS = "$FLOW_HOME/platforms/sky130hd/make_tracks.tcl"
LAYERS = "met1-met5"
ROWS = ["N", "FS", "N", "FS"]
TIMEOUT = 300

REPORT = """
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] eq "NULL"} continue
    set points {}
    foreach point [$iterm getPrefAccessPoints] {
      lappend points "[[$point getLayer] getName]:[join [$point getPoint] ,]"
    }
    puts "keslice-access [$inst getName] [[$iterm getMTerm] getName] [llength $points] [join $points]"
  }
}
"""

# The router warns about every cut layer of the kit's technology LEF, whose ENCLOSURE BELOW and
# ABOVE it reads as LEF58 enclosures without a cut class. These lines are allowed by their exact
# text and only for cut layers that the technology LEF declares.
KIT_WARNING = "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer {}"

NO_ACCESS = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
ACCESS = re.compile(r"^keslice-access (\S+) (\S+) (\d+)((?: \S+:-?\d+,-?\d+)*)$")


class Failure(Exception):
    pass


# LEF TEXT

class Macro:
    def __init__(self, name, width, height, site, pins):
        self.name = name
        self.width = width
        self.height = height
        self.site = site
        self.pins = pins


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")


def macros(paths):
    """Row cells that the files declare, each with its signal pins, read from their text."""
    found = []
    for path in paths:
        text = read_text(path)
        for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
            name, body = match.groups()

            # A block has no site and is not placed in the rows, so it is left out by its class.
            if re.search(r"^\s*CLASS\s+BLOCK\b", body, re.MULTILINE):
                continue
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
            site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.MULTILINE)
            if not size or not site:
                raise Failure(f"{path}: macro {name} has no SIZE or no SITE")
            pins = []
            for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.MULTILINE | re.DOTALL):
                use = re.search(r"^\s*USE\s+(\S+)\s*;", pin.group(2), re.MULTILINE)
                if not use or use.group(1) in ("SIGNAL", "CLOCK"):
                    pins.append(pin.group(1))
            found.append(Macro(name, dbu(size.group(1)), dbu(size.group(2)), site.group(1), sorted(pins)))
    return found


def sites(paths):
    """Width of every site that the files declare."""
    found = {}
    for path in paths:
        for name, body in re.findall(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\s*$", read_text(path), re.MULTILINE | re.DOTALL):
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
            if not size:
                raise Failure(f"{path}: site {name} has no SIZE")
            found[name] = dbu(size.group(1))
    return found


def dbu(length):
    try:
        return round(float(length) * 1000)
    except ValueError:
        raise Failure(f"length {length} is not a number")


def cut_layers(tech):
    text = read_text(tech)
    return re.findall(r"^LAYER\s+(\S+)\s*$\s*TYPE\s+CUT\s*;", text, re.MULTILINE)


# PLACEMENT

class Placement:
    def __init__(self, cells, site_widths):
        tested = [cell for cell in cells if cell.pins]
        if not tested:
            raise Failure("no macro with a signal pin")
        if tested[0].site not in site_widths:
            raise Failure(f"site {tested[0].site} is not declared in the given files")
        for cell in cells:
            if (cell.site, cell.height) != (tested[0].site, tested[0].height):
                raise Failure(f"macro {cell.name} is not on site {tested[0].site} of height {tested[0].height / 1000}")
        spare = [cell for cell in cells if not cell.pins]
        end = spare[0] if spare else tested[0]

        # Every tested cell has another cell on both sides and, in the middle rows, a row above
        # and below that shares its rails.
        self.site = tested[0].site
        self.height = tested[0].height
        self.rows = []
        self.instances = []
        for number, orient in enumerate(ROWS):
            turn = number % len(tested)
            order = [end] + tested[turn:] + tested[:turn] + [end]
            x = 0
            for column, cell in enumerate(order):
                self.instances.append((f"r{number}c{column}", cell, x, number * self.height, orient))
                x += cell.width
            self.rows.append((orient, x))
        self.width = max(width for _, width in self.rows)
        self.site_width = site_widths[self.site]

    def orient(self, instance):
        for name, _, _, _, orient in self.instances:
            if name == instance:
                return orient
        return None

    def terms(self, skipped=()):
        """Instance and pin of every net, leaving out (master, pin, orient) in skipped."""
        return [
            (name, pin)
            for name, cell, _, _, orient in self.instances
            for pin in cell.pins
            if (cell.name, pin, orient) not in skipped
        ]

    def pins(self):
        return sorted({(cell.name, pin, orient) for _, cell, _, _, orient in self.instances for pin in cell.pins})

    def master(self, instance):
        for name, cell, _, _, _ in self.instances:
            if name == instance:
                return cell.name
        return None

    def def_text(self, skipped=()):
        lines = [
            "VERSION 5.8 ;",
            'DIVIDERCHAR "/" ;',
            'BUSBITCHARS "[]" ;',
            "DESIGN pin_access ;",
            "UNITS DISTANCE MICRONS 1000 ;",
            f"DIEAREA ( 0 0 ) ( {self.width} {len(self.rows) * self.height} ) ;",
        ]
        for number, (orient, width) in enumerate(self.rows):
            count = width // self.site_width
            lines.append(f"ROW row{number} {self.site} 0 {number * self.height} {orient} DO {count} BY 1 STEP {self.site_width} 0 ;")
        lines.append(f"COMPONENTS {len(self.instances)} ;")
        for name, cell, x, y, orient in self.instances:
            lines.append(f"- {name} {cell.name} + PLACED ( {x} {y} ) {orient} ;")
        lines.append("END COMPONENTS")
        terms = self.terms(skipped)
        lines.append(f"NETS {len(terms)} ;")
        for instance, pin in terms:
            lines.append(f"- {instance}_{pin} ( {instance} {pin} ) ;")
        lines += ["END NETS", "END DESIGN"]
        return "\n".join(lines) + "\n"


# OPENROAD

def script(tech, tracks, paths, design, threads):
    lines = [f"read_lef {{{tech}}}"]
    lines += [f"read_lef {{{path}}}" for path in paths]
    lines += [
        f"read_def {{{design}}}",
        f"source {{{tracks}}}",
        f"set_thread_count {threads}",
        f"set_routing_layers -signal {LAYERS}",
        'if {[catch {pin_access} message]} { puts "keslice-stopped $message" }',
    ]
    return "\n".join(lines) + "\n" + REPORT


def judge(log, status, tech, paths, placement, cuts, skipped=()):
    """Problems of one run, and the pins that it found without an access point."""
    problems = []
    misses = set()
    reported = {}
    allowed = {KIT_WARNING.format(cut) for cut in cuts}
    stopped = False
    if status != 0:
        problems.append(f"openroad exited with status {status}")
    for line in log.splitlines():
        line = line.strip()
        no_access = NO_ACCESS.match(line)
        if no_access:
            instance, pin, master = no_access.groups()
            orient = placement.orient(instance)
            if orient is None or placement.master(instance) != master:
                problems.append(f"unknown instance in: {line}")
            else:
                misses.add((master, pin, orient))
            continue
        if line.startswith("keslice-stopped"):
            stopped = True
            continue
        if line.startswith("keslice-"):
            access = ACCESS.match(line)
            if not access:
                problems.append(f"unparsed line: {line}")
                continue
            instance, pin, count, _ = access.groups()
            reported[(instance, pin)] = int(count)
            continue
        if line in allowed:
            continue
        if re.search(r"\b(WARNING|ERROR)\b", line) or re.search(r"^Error\b|syntax error", line, re.IGNORECASE):
            problems.append(line)

    for path in [tech] + list(paths):
        if not re.search(rf"\[INFO ODB-0227\] LEF file: {re.escape(str(path))}(,|$)", log, re.MULTILINE):
            problems.append(f"{path}: OpenROAD did not report reading it")
    if "[INFO ODB-0134] Finished DEF file" not in log:
        problems.append("OpenROAD did not report reading the placement")

    if stopped and not misses:
        problems.append("pin access stopped without naming a pin")
    if not stopped:
        if "[INFO DRT-0166] Complete pin access." not in log:
            problems.append("OpenROAD did not report completing pin access")
        for instance, pin in placement.terms(skipped):
            count = reported.get((instance, pin))
            master = placement.master(instance)
            if count is None:
                problems.append(f"{instance}/{pin} ({master}) is not in the log")
            elif count == 0:
                misses.add((master, pin, placement.orient(instance)))
    return problems, sorted(misses)


def run_once(tech, tracks, paths, placement, skipped, openroad, threads):
    with tempfile.TemporaryDirectory(prefix="pin_access.") as folder:
        design = Path(folder) / "pin_access.def"
        design.write_text(placement.def_text(skipped))
        tcl = Path(folder) / "pin_access.tcl"
        tcl.write_text(script(tech, tracks, paths, design, threads))
        try:
            result = subprocess.run(
                [openroad, "-exit", "-no_init", "-no_splash", str(tcl)],
                capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL,
            )
        except FileNotFoundError:
            raise Failure(f"{openroad} is not installed")
        except subprocess.TimeoutExpired:
            raise Failure(f"openroad did not finish pin access in {TIMEOUT} s")
    return result.stdout + result.stderr, result.returncode


def run(tech, tracks, paths, openroad="openroad", threads=2):
    """Problems and pins without an access point, as (master, pin, orientation)."""
    if not paths:
        raise Failure("no LEF file to read")
    for path in [tech, tracks] + list(paths):
        if not Path(path).is_file():
            raise Failure(f"{path}: no such file")
    cuts = cut_layers(tech)
    placement = Placement(macros(paths), sites(paths))

    # Sites are read before the macros that name them.
    paths = sorted(paths, key=lambda path: not re.search(r"^SITE\s", read_text(path), re.MULTILINE))

    # The router stops at the first pin of a cell without an access point, and the pins after it
    # go unjudged. Pin access is run again without the nets of the missed pins until it completes.
    problems = []
    skipped = set()
    logs = []
    while True:
        log, status = run_once(tech, tracks, paths, placement, skipped, openroad, threads)
        logs.append(log)
        found, misses = judge(log, status, tech, paths, placement, cuts, skipped)
        new = set(misses) - skipped
        stopped = "keslice-stopped" in log
        if stopped and new:
            problems += [problem for problem in found if not problem.startswith("openroad exited")]
            skipped |= new
            continue
        problems += found
        skipped |= new
        break
    unique = list(dict.fromkeys(problems))
    return unique, sorted(skipped), "\n".join(logs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Places every row cell of the given LEF files upright and flipped between other "
        "cells, with a net on every signal pin, runs OpenROAD's pin access and fails on any pin "
        "without an access point, any error or warning, or any pin that the log does not report. "
        "Macros of CLASS BLOCK are not placed."
    )
    parser.add_argument("lef", nargs="+", help="LEF files, read after the technology LEF")
    parser.add_argument("--tech", default=os.path.expandvars(TECH_LEF), help="technology LEF")
    parser.add_argument("--tracks", default=os.path.expandvars(TRACKS), help="routing tracks of the platform")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--threads", type=int, default=2)
    arguments = parser.parse_args(argv)
    if "$FLOW_HOME" in arguments.tech + arguments.tracks:
        print("pin_access: FLOW_HOME is not set, so the kit's technology LEF cannot be found", file=sys.stderr)
        return 1
    try:
        problems, misses, _ = run(arguments.tech, arguments.tracks, arguments.lef, arguments.openroad, arguments.threads)
    except Failure as failure:
        print(f"pin_access: {failure}", file=sys.stderr)
        return 1
    for master, pin, orient in misses:
        print(f"pin_access: no access point for {master}/{pin} placed {orient}", file=sys.stderr)
    for problem in problems:
        print(f"pin_access: {problem}", file=sys.stderr)
    if problems or misses:
        print(f"pin_access: FAIL, {len(misses)} pins without an access point and {len(problems)} other problems", file=sys.stderr)
        return 1
    print("pin_access: every signal pin has an access point, placed N and FS, with no warning or error")
    return 0


if __name__ == "__main__":
    sys.exit(main())
