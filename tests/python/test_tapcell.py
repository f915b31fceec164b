import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
KESLICE = ROOT / "target" / "release" / "keslice"

FLOOR = """
read_lef {%(tech)s}
read_lef {%(root)s/lef/ke12_site.lef}
foreach path [glob {%(root)s/lef/ke12_*_1.lef}] { read_lef $path }
read_verilog {%(folder)s/top.v}
link_design top
initialize_floorplan -site ke12site -die_area {0 0 %(width)s 41} -core_area {0 0 %(width)s 41}
tapcell -distance %(distance)s -tapcell_master ke12_tap_1 -endcap_master ke12_tap_1
foreach row [[ord::get_db_block] getRows] {
  puts "row [$row getName] [lindex [$row getOrigin] 1] [[$row getBBox] xMax]"
}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "ke12_tap_1"} {
    puts "tap [lindex [$inst getLocation] 0] [lindex [$inst getLocation] 1]"
  }
}
"""


def pitch_nm():
    result = subprocess.run([str(KESLICE), "pitch"], cwd=ROOT, capture_output=True, text=True, check=True)
    return round(float(result.stdout.strip()) * 1000)


def tap_rows(tmp_path, distance_um, width_um):
    (tmp_path / "top.v").write_text("module top (input a, output y);\n  ke12_inv_1 u0 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "floor.tcl"
    script.write_text(FLOOR % {"tech": TECH, "root": ROOT, "folder": tmp_path, "width": width_um, "distance": distance_um})
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {int(y): int(end) for y, end in re.findall(r"^row \S+ (\d+) (\d+)$", result.stdout, re.MULTILINE)}
    taps = {}
    for x, y in re.findall(r"^tap (\d+) (\d+)$", result.stdout, re.MULTILINE):
        taps.setdefault(int(y), []).append(int(x))
    assert rows and set(taps) == set(rows), result.stdout
    return rows, taps


def largest_gap(rows, taps):
    tap_width = 460
    return max(
        max(later - earlier for earlier, later in zip(sorted(xs), sorted(xs)[1:]))
        for y, xs in taps.items()
        if min(xs) == 0 and max(xs) == rows[y] - tap_width
    )


def test_tapcell_at_half_the_pitch_with_end_caps_keeps_every_row_within_the_pitch(tmp_path):
    pitch = pitch_nm()
    rows, taps = tap_rows(tmp_path, pitch / 2000, 130)
    for y, xs in taps.items():
        assert min(xs) == 0 and max(xs) == rows[y] - 460, f"row at {y} has no end cap at each end: {sorted(xs)}"
    assert largest_gap(rows, taps) <= pitch


def test_tapcell_at_the_whole_pitch_leaves_a_gap_past_it(tmp_path):
    pitch = pitch_nm()
    rows, taps = tap_rows(tmp_path, pitch / 1000, 130)
    assert largest_gap(rows, taps) > pitch
