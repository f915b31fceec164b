import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pnor8en_static.py"

spec = importlib.util.spec_from_file_location("pnor8en_static", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STATE = bench.STATE
LEVELS = {"A": True, "B": False, "C": True}


# CONDITION EVALUATOR

@pytest.mark.parametrize("condition, expected", [
    ("A", True),
    ("B", False),
    ("!B", True),
    ("A&C", True),
    ("A&B", False),
    ("B|C", True),
    ("B|!A", False),
    ("!A|C", True),
    ("!B&A", True),
    ("!(A&C)", False),
    ("!!A", True),
    (" A & ( B | C ) ", True),
])
def test_condition(condition, expected):
    assert bench.evaluate(condition, LEVELS) is expected


@pytest.mark.parametrize("condition, expected", [
    ("!A&B", False),        # (!A)&B, not !(A&B)
    ("B&C|A", True),        # (B&C)|A
    ("A|B&B", True),        # A|(B&B)
    ("B&(C|A)", False),
    ("(B&C)|A", True),
    ("!B|B&B", True),       # (!B)|(B&B)
    ("!(B|B)&C", True),
])
def test_condition_precedence(condition, expected):
    assert bench.evaluate(condition, LEVELS) is expected


def test_condition_static_state():
    assert bench.evaluate("A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&EN", STATE)
    assert not bench.evaluate("!A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&EN", STATE)
    assert bench.evaluate("EN&A0&!(A1|A2|A3|A4|A5|A6|A7)", STATE)


@pytest.mark.parametrize("condition", [
    "A&&C", "A&", "|A", "(A&C", "A&C)", "A C", "A*C", "A'", "", "A&D",
])
def test_condition_garbled(condition):
    with pytest.raises(bench.BenchError, match="unparsed condition"):
        bench.evaluate(condition, LEVELS)


# LIBERTY READER

def test_liberty_state():
    power = bench.liberty_power(CASES / "static_state.lib", bench.CELL, STATE)
    assert power == pytest.approx(135249.0e-9)


def test_liberty_other_state():
    state = dict(STATE, A0=False, A1=True)
    power = bench.liberty_power(CASES / "static_state.lib", bench.CELL, state)
    assert power == pytest.approx(135180.0e-9)


def test_liberty_unit():
    power = bench.liberty_power(CASES / "static_microwatt.lib", bench.CELL, STATE)
    assert power == pytest.approx(135.249e-6)


def test_liberty_missing_file():
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        bench.liberty_power(CASES / "nokit" / "lib" / "ke12__tt_025C_1v80.lib", bench.CELL, STATE)


def test_liberty_missing_cell():
    with pytest.raises(bench.BenchError, match="no cell ke12_pnor4en_1"):
        bench.liberty_power(CASES / "static_state.lib", "ke12_pnor4en_1", STATE)


def test_liberty_missing_state():
    with pytest.raises(bench.BenchError, match="no leakage group of ke12_pnor8en_1 holds"):
        bench.liberty_power(CASES / "static_missing_state.lib", bench.CELL, STATE)


def test_liberty_unparsed_value():
    with pytest.raises(bench.BenchError, match="unparsed leakage value"):
        bench.liberty_power(CASES / "static_unparsed_value.lib", bench.CELL, STATE)


def test_liberty_garbled_condition():
    with pytest.raises(bench.BenchError, match="unparsed condition"):
        bench.liberty_power(CASES / "static_garbled_condition.lib", bench.CELL, STATE)


@pytest.mark.parametrize("name", ["static_disagree.lib", "static_disagree_swapped.lib"])
def test_liberty_disagree(name):
    with pytest.raises(bench.BenchError, match="disagree"):
        bench.liberty_power(CASES / name, bench.CELL, STATE)


# ENVIRONMENT

def test_missing_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip().splitlines() == ["pnor8en_static: SIGNOFF_CORNER is not set"]
