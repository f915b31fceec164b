#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TECH_LEF = "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"

REPORT = """
foreach library [[ord::get_db] getLibs] {
  foreach site [$library getSites] { puts "keslice-site [$site getName]" }
  foreach master [$library getMasters] { puts "keslice-macro [$master getName]" }
}
"""


class Failure(Exception):
    pass


def stated(paths):
    """Sites and macros that the files declare, read from their text."""
    sites, macros = set(), set()
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise Failure(f"{path}: {error.strerror}")
        sites.update(re.findall(r"^SITE\s+(\S+)", text, re.MULTILINE))
        macros.update(re.findall(r"^MACRO\s+(\S+)", text, re.MULTILINE))
    return sites, macros


def script(tech, paths):
    lines = [f"read_lef {{{tech}}}"]
    lines += [f"read_lef {{{path}}}" for path in paths]
    return "\n".join(lines) + "\n" + REPORT


def judge(log, status, tech, paths):
    """The reader's complaints and what is missing, one message each; empty when clean."""
    problems = []
    if status != 0:
        problems.append(f"openroad exited with status {status}")
    for line in log.splitlines():
        if re.search(r"\b(WARNING|ERROR)\b", line) or "syntax error" in line.lower():
            problems.append(line.strip())
    for path in [tech] + list(paths):
        if not re.search(rf"\[INFO ODB-0227\] LEF file: {re.escape(str(path))}(,|$)", log, re.MULTILINE):
            problems.append(f"{path}: OpenROAD did not report reading it")
    sites, macros = stated(paths)
    made_sites = set(re.findall(r"^keslice-site (\S+)$", log, re.MULTILINE))
    made_macros = set(re.findall(r"^keslice-macro (\S+)$", log, re.MULTILINE))
    problems += [f"site {name} is stated but was not created" for name in sorted(sites - made_sites)]
    problems += [f"macro {name} is stated but was not created" for name in sorted(macros - made_macros)]
    return problems


def run(tech, paths, openroad="openroad"):
    if not paths:
        raise Failure("no LEF file to read")
    for path in [tech] + list(paths):
        if not Path(path).is_file():
            raise Failure(f"{path}: no such file")

    # Sites are read before the macros that name them, as a flow reads them.
    paths = sorted(paths, key=lambda path: not stated([path])[0])
    with tempfile.TemporaryDirectory(prefix="lef_read.") as folder:
        tcl = Path(folder) / "read.tcl"
        tcl.write_text(script(tech, paths))
        try:
            result = subprocess.run(
                [openroad, "-exit", "-no_init", "-no_splash", str(tcl)],
                capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
            )
        except FileNotFoundError:
            raise Failure(f"{openroad} is not installed")
        except subprocess.TimeoutExpired:
            raise Failure("openroad did not finish reading in 300 s")
    log = result.stdout + result.stderr
    return judge(log, result.returncode, tech, paths), log


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Reads the technology LEF and the given LEF files in OpenROAD and fails on any "
        "warning or error of its reader, or on a stated site or macro that it did not create."
    )
    parser.add_argument("lef", nargs="+", help="LEF files, read after the technology LEF")
    parser.add_argument("--tech", default=os.path.expandvars(TECH_LEF), help="technology LEF")
    parser.add_argument("--openroad", default="openroad")
    arguments = parser.parse_args(argv)
    if "$FLOW_HOME" in arguments.tech:
        print("lef_read: FLOW_HOME is not set, so the kit's technology LEF cannot be found", file=sys.stderr)
        return 1
    try:
        problems, _ = run(arguments.tech, arguments.lef, arguments.openroad)
    except Failure as failure:
        print(f"lef_read: {failure}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"lef_read: {problem}", file=sys.stderr)
    if problems:
        print(f"lef_read: FAIL, {len(problems)} problems in {len(arguments.lef)} files", file=sys.stderr)
        return 1
    print(f"lef_read: OpenROAD read {len(arguments.lef)} files with the technology LEF, no warning or error")
    return 0


if __name__ == "__main__":
    sys.exit(main())
