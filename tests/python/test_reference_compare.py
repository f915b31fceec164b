import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compare = load("reference_compare")
fixtures = load("reference_fixtures")


def sweep_text(name="study_sweep.out"):
    return (CASES / name).read_text()


# COMPARISON

def test_sweep_beside_the_committed_fixture():
    lines = compare.compare("pseudo_nmos_sweep", sweep_text(), FIXTURES / "pseudo_nmos_sweep.csv")
    assert "The Low Level Is Set by a Ratio" in lines[0]
    assert len(lines) == 1 + 2 + 6
    assert lines[3].startswith("| 0.42 | 29.9 | 30 | -0.3 | 75.6 | 75.7 |")


def test_garbled_figure_line_fails():
    with pytest.raises(compare.Failure, match="unparsed figure line"):
        compare.compare("pseudo_nmos_sweep", sweep_text("study_sweep_garbled.out"), FIXTURES / "pseudo_nmos_sweep.csv")


def test_missing_figure_fails():
    with pytest.raises(compare.Failure, match="widths"):
        compare.compare("pseudo_nmos_sweep", sweep_text("study_sweep_missing.out"), FIXTURES / "pseudo_nmos_sweep.csv")


def test_fixture_with_a_row_missing_fails():
    with pytest.raises(compare.Failure, match="the document gives"):
        compare.compare("pseudo_nmos_sweep", sweep_text(), CASES / "reference_sweep_row_missing.csv")


def test_missing_fixture_or_empty_study_fails():
    with pytest.raises(compare.Failure, match="no_such.csv"):
        compare.compare("pseudo_nmos_sweep", sweep_text(), CASES / "no_such.csv")
    with pytest.raises(compare.Failure, match="no figure"):
        compare.compare("on_current", "study: ngspice failed\n", FIXTURES / "on_current.csv")


# FIXTURES

def test_committed_fixtures_name_their_source():
    for name, source in fixtures.SOURCES.items():
        first = (FIXTURES / f"{name}.csv").read_text().splitlines()[0]
        assert source["title"] in first and source["section"] in first


def test_fixture_from_a_document_without_the_section_fails():
    with pytest.raises(fixtures.Failure, match="no section"):
        fixtures.fixture_lines("pseudo_nmos_sweep", "Ratioed Logic\nStatic Power and a Slow Rise\n")


# HAND CALCULATION

def test_sweep_point_against_a_hand_calculation():
    # The load pfet is saturated, so its current is its width times the on-current of a 1 um
    # pfet from the on-current study. The 2 um nfet is deep in its linear region, so the low
    # level scales with that current through the resistance read at the 1 um point.
    study = subprocess.run([str(ROOT / "scripts" / "study"), "pseudo_nmos_sweep"], cwd=ROOT, capture_output=True, text=True, check=True)
    sweep = compare.read_figures(study.stdout)
    study = subprocess.run([str(ROOT / "scripts" / "study"), "on_current"], cwd=ROOT, capture_output=True, text=True, check=True)
    on = compare.read_figures(study.stdout)

    current = 0.42 * on["pfet_on_ua"]
    resistance = sweep["low_mv_w100"] / sweep["current_ua_w100"]
    low = current * resistance
    print(f"0.42 um: {current:.1f} uA and {low:.1f} mV by hand, {sweep['current_ua_w042']:.1f} uA and {sweep['low_mv_w042']:.1f} mV simulated")
    assert abs(current - sweep["current_ua_w042"]) <= 0.1 * sweep["current_ua_w042"]
    assert abs(low - sweep["low_mv_w042"]) <= 0.1 * sweep["low_mv_w042"]


def test_folder_without_the_titled_document_fails():
    with pytest.raises(fixtures.Failure, match="0 documents titled"):
        fixtures.find_document(CASES, "Ratioed Logic: Pseudo-NMOS")
