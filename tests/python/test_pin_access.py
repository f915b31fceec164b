import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "pin_access.py"

spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
pin_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_access)

TECH = os.path.expandvars(pin_access.TECH_LEF)
TRACKS = os.path.expandvars(pin_access.TRACKS)
COMMITTED = sorted(str(path) for path in (ROOT / "lef").glob("*.lef"))
SITE = str(ROOT / "lef" / "ke12_site.lef")
BOXED = str(CASES / "macro_pin_boxed.lef")
BLOCK = str(CASES / "macro_block.lef")

# Pins of the committed cells without an access point, as (cell, pin, orientation)
KNOWN_MISSES = []


# JUDGE, ON WRITTEN LOGS

@pytest.fixture(scope="module")
def placement():
    return pin_access.Placement(pin_access.macros(COMMITTED), pin_access.sites(COMMITTED))


def clean_log(placement, paths=COMMITTED):
    lines = [f"[INFO ODB-0227] LEF file: {path}, created 1 library cells" for path in [TECH] + paths]
    lines.append("[INFO ODB-0134] Finished DEF file: pin_access.def")
    lines.append(pin_access.KIT_WARNING.format("mcon"))
    lines.append("[INFO DRT-0166] Complete pin access.")
    lines += [f"keslice-access {instance} {pin} 1 li1:230,1870" for instance, pin in placement.terms()]
    return "\n".join(lines)


def judge(log, placement, status=0, skipped=()):
    return pin_access.judge(log, status, TECH, COMMITTED, placement, ["mcon", "via"], skipped)


def test_clean_log_passes(placement):
    assert judge(clean_log(placement), placement) == ([], [])


def test_every_cell_is_placed_both_ways_between_neighbours(placement):
    pins = placement.pins()
    for cell in pin_access.macros(COMMITTED):
        for pin in cell.pins:
            assert (cell.name, pin, "N") in pins
            assert (cell.name, pin, "FS") in pins
    rows = {}
    for name, cell, x, y, orient in placement.instances:
        rows.setdefault(y, []).append((x, cell))
    for row in rows.values():
        row.sort(key=lambda item: item[0])
        assert not row[0][1].pins and not row[-1][1].pins
        for (x, cell), (after, _) in zip(row, row[1:]):
            assert x + cell.width == after


def test_no_access_point_is_a_miss(placement):
    instance = next(name for name, cell, _, _, orient in placement.instances if cell.name == "ke12_dlytrim_1" and orient == "N")
    log = clean_log(placement).replace(f"keslice-access {instance} A 1", f"keslice-access {instance} A 0")
    assert judge(log, placement) == ([], [("ke12_dlytrim_1", "A", "N")])


def test_router_error_is_a_miss(placement):
    instance = next(name for name, cell, _, _, orient in placement.instances if cell.name == "ke12_dlytrim_1" and orient == "FS")
    log = "\n".join(line for line in clean_log(placement).splitlines() if "keslice-access" not in line)
    log = log.replace("[INFO DRT-0166] Complete pin access.", "")
    log += f"\n[ERROR DRT-0073] No access point for {instance}/A (ke12_dlytrim_1).\nkeslice-stopped DRT-0073"
    assert judge(log, placement) == ([], [("ke12_dlytrim_1", "A", "FS")])


def test_stop_without_a_pin_fails(placement):
    log = clean_log(placement) + "\nkeslice-stopped DRT-0300"
    problems, _ = judge(log, placement)
    assert "pin access stopped without naming a pin" in problems


def test_garbled_line_is_not_a_pass(placement):
    instance, pin = placement.terms()[0]
    log = clean_log(placement).replace(f"keslice-access {instance} {pin} 1 li1:230,1870", f"keslice-access {instance} {pin} one li1:230,1870")
    problems, misses = judge(log, placement)
    assert any(problem.startswith("unparsed line") for problem in problems)
    assert any(f"{instance}/{pin}" in problem and "not in the log" in problem for problem in problems)
    assert misses == []


def test_pin_missing_from_the_log_fails(placement):
    instance, pin = placement.terms()[-1]
    log = clean_log(placement).replace(f"keslice-access {instance} {pin} 1 li1:230,1870", "")
    problems, _ = judge(log, placement)
    assert problems == [f"{instance}/{pin} ({placement.master(instance)}) is not in the log"]


def test_unfinished_pin_access_fails(placement):
    log = clean_log(placement).replace("[INFO DRT-0166] Complete pin access.", "")
    assert "OpenROAD did not report completing pin access" in judge(log, placement)[0]


def test_warning_fails(placement):
    log = clean_log(placement) + "\n[WARNING ODB-0186] macro ke12_inv_1 references unknown site ke12site"
    assert any("ODB-0186" in problem for problem in judge(log, placement)[0])


def test_kit_warning_on_a_routing_layer_fails(placement):
    log = clean_log(placement) + "\n" + pin_access.KIT_WARNING.format("met1")
    assert judge(log, placement)[0] == [pin_access.KIT_WARNING.format("met1")]


def test_tcl_error_fails(placement):
    log = clean_log(placement) + '\nError: pin_access.tcl, 9 invalid command name "pin_access"'
    assert judge(log, placement)[0]


def test_exit_status_fails(placement):
    assert judge(clean_log(placement), placement, status=1)[0] == ["openroad exited with status 1"]


def test_file_not_reported_fails(placement):
    log = clean_log(placement).replace(f"LEF file: {SITE},", "LEF file: elsewhere,")
    assert any(SITE in problem for problem in judge(log, placement)[0])


def test_kit_cut_layers():
    assert pin_access.cut_layers(TECH) == ["mcon", "via", "via2", "via3", "via4"]


# INPUTS

def test_missing_file_fails():
    with pytest.raises(pin_access.Failure, match="no such file"):
        pin_access.run(TECH, TRACKS, [SITE, str(CASES / "no_such.lef")])


def test_no_file_fails():
    with pytest.raises(pin_access.Failure, match="no LEF file"):
        pin_access.run(TECH, TRACKS, [])


def test_no_signal_pin_fails():
    with pytest.raises(pin_access.Failure, match="no macro with a signal pin"):
        pin_access.run(TECH, TRACKS, [SITE, str(ROOT / "lef" / "ke12_tap_1.lef")])


def test_block_is_left_out_by_its_class():
    assert [cell.name for cell in pin_access.macros([BLOCK])] == []
    placed = {cell.name for cell in pin_access.macros(COMMITTED)}
    assert "ke12_slice_up" not in placed and "ke12_slice_dn" not in placed
    assert "ke12_dff_1" in placed


def test_core_macro_without_a_site_still_fails(tmp_path):
    core = tmp_path / "core_no_site.lef"
    core.write_text(Path(BLOCK).read_text().replace("CLASS BLOCK ;", "CLASS CORE ;"))
    with pytest.raises(pin_access.Failure, match="has no SIZE or no SITE"):
        pin_access.macros([str(core)])


def test_undeclared_site_fails():
    with pytest.raises(pin_access.Failure, match="site ke12site is not declared"):
        pin_access.run(TECH, TRACKS, [BOXED])


def test_missing_openroad_fails():
    with pytest.raises(pin_access.Failure, match="not installed"):
        pin_access.run(TECH, TRACKS, [SITE, BOXED], openroad=str(CASES / "nokit" / "openroad"))


# OPENROAD

def test_committed_cells_have_access_apart_from_the_known_misses():
    problems, misses, log = pin_access.run(TECH, TRACKS, COMMITTED)
    assert problems == [], log
    assert misses == sorted(KNOWN_MISSES), log


def test_boxed_pin_fails_and_its_neighbour_passes():
    problems, misses, log = pin_access.run(TECH, TRACKS, [SITE, BOXED])
    assert problems == [], log
    assert misses == [("ke12_boxed_1", "A", "FS"), ("ke12_boxed_1", "A", "N")]
    assert pin_access.main([SITE, BOXED]) == 1
