import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "compare_kit.py"

spec = importlib.util.spec_from_file_location("compare_kit", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def small():
    return compare.read(CASES / "compare_small.lib")


def delay_table():
    return compare.arc(compare.cell_of(small(), "made_up_inv_1"), "Y", "A").child("cell_rise")


def test_table_corner_is_read_exactly():
    assert compare.lookup(delay_table(), 0.1, 0.011) == pytest.approx(0.060)


def test_bilinear_point_against_a_hand_calculation():
    # a quarter of the way along the slews and half way along the loads:
    # (0.010 + 0.030)/2 = 0.020 at the first slew, (0.020 + 0.060)/2 = 0.040 at the second,
    # so 0.020 + 0.25 * 0.020 = 0.025
    assert compare.lookup(delay_table(), 0.0325, 0.006) == pytest.approx(0.025)


def test_one_dimensional_input_power():
    cell = compare.cell_of(small(), "made_up_inv_1")
    table = cell.child("pin", "A").child("internal_power").child("rise_power")
    assert compare.lookup(table, 0.055) == pytest.approx(0.003)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.006), (0.1001, 0.006), (0.05, 0.0009), (0.05, 0.0111)])
def test_point_just_outside_the_index_fails(slew, load):
    with pytest.raises(compare.Failure, match="outside"):
        compare.lookup(delay_table(), slew, load)


def test_garbled_value_fails():
    library = compare.read(CASES / "compare_garbled.lib")
    table = compare.arc(compare.cell_of(library, "made_up_inv_1"), "Y", "A").child("cell_rise")
    with pytest.raises(compare.Failure, match="not a list of numbers"):
        compare.lookup(table, 0.05, 0.005)


def test_truncated_file_fails():
    with pytest.raises(compare.Failure, match="ends inside a group"):
        compare.read(CASES / "compare_truncated.lib")


def test_missing_file_fails():
    with pytest.raises(compare.Failure, match="no_such.lib"):
        compare.read(CASES / "no_such.lib")


def test_missing_cell_or_arc_fails():
    with pytest.raises(compare.Failure, match="0 groups cell"):
        compare.cell_of(small(), "nokit_inv_1")
    with pytest.raises(compare.Failure, match="0 unconditional arcs"):
        compare.arc(compare.cell_of(small(), "made_up_inv_1"), "Y", "B")


def test_cell_missing_from_our_library_is_reported():
    lines, missing = compare.cells_table(CASES / "compare_small.lib", CASES / "compare_small.lib", 0.05, 0.005,
                                         pairs=[("nokit_inv_1", "made_up_inv_1", "A", "Y", "Y")])
    assert missing == ["nokit_inv_1"] and len(lines) == 2
