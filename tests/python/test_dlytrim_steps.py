import itertools
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "dlytrim_balance.sp"


def step_block():
    """The bench's own lines that pick the smallest step and the range from the four delays."""
    text = BENCH.read_text()
    start = text.index("* TRIM STEP AND RANGE")
    end = text.index(".endc", start)
    return text[start:end]


def run(delays, tmp_path):
    lines = ["* smallest trim step on made-up delays", "V1 a 0 1", "R1 a 0 1", ".control", "set num_threads=1",
             "op", "let delay = vector(4)"]
    lines += [f"let delay[{code}] = {value}" for code, value in enumerate(delays)]
    lines += [step_block(), ".endc", ".end"]
    deck = tmp_path / "steps.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.e+-]+)$", result.stdout, re.MULTILINE))
    return {key: float(value) for key, value in figures.items()}


@pytest.mark.parametrize("steps", list(itertools.permutations([7.0, 3.0, 5.0])))
def test_smallest_step_in_every_order(steps, tmp_path):
    delays = [50.0]
    for step in steps:
        delays.append(delays[-1] + step)
    figures = run(delays, tmp_path)
    assert figures["trim_step_min_ps"] == pytest.approx(3.0)
    assert figures["trim_range_ps"] == pytest.approx(15.0)
    assert figures["delay_code0_ps"] == pytest.approx(50.0)


@pytest.mark.parametrize("steps", [(-2.0, 8.0, 8.0), (8.0, 8.0, -2.0)])
def test_a_step_that_runs_backwards_is_the_smallest(steps, tmp_path):
    delays = [50.0]
    for step in steps:
        delays.append(delays[-1] + step)
    assert run(delays, tmp_path)["trim_step_min_ps"] == pytest.approx(-2.0)


def test_just_under_the_row_limit(tmp_path):
    # the own row wants at least 3 ps: a 2.99 ps step anywhere must be the figure
    assert run([50.0, 60.0, 62.99, 72.99], tmp_path)["trim_step_min_ps"] == pytest.approx(2.99)


def test_a_missing_delay_prints_no_step(tmp_path):
    lines = ["* a code without a delay", "V1 a 0 1", "R1 a 0 1", ".control", "op", step_block(), ".endc", ".end"]
    deck = tmp_path / "missing.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert not re.search(r"^trim_step_min_ps = -?[0-9]", result.stdout, re.MULTILINE)
    assert "vector delay is not available" in result.stderr + result.stdout
