import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STAGE = ROOT / "scripts" / "stage"

# A child that spins for a set processor time, so the figure can be held to a known amount.
SPIN = "python3 -c 'import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass'"


def run(*arguments):
    return subprocess.run([str(STAGE), *arguments], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    match = re.search(r"processor (\d+) s of (\S+) s, wall (\d+) s on (\d+) cores, exit (\d+)", output)
    assert match, output
    return [int(match.group(index)) for index in (1, 3, 5)]


def test_processor_time_of_children_is_counted():
    # two children of 1.5 s each, one after the other: 3 s of processor time, not 1.5
    command = SPIN.format(seconds=1.5) + " && " + SPIN.format(seconds=1.5)
    result = run("spin", "10", command)
    assert result.returncode == 0
    processor, wall, status = figures(result.stdout)
    assert 3 <= processor <= 4, result.stdout
    assert wall >= 3 and status == 0


def test_children_side_by_side_count_once_each():
    command = SPIN.format(seconds=1.5) + " & " + SPIN.format(seconds=1.5) + "; wait"
    processor, _, _ = figures(run("spin", "10", command).stdout)
    assert 3 <= processor <= 4


def test_the_allotment_is_printed_beside_the_figure():
    result = run("quick", "5", "true")
    assert "== stage quick (allotment 5 processor s)" in result.stdout
    assert "processor 0 s of 5 s" in result.stdout


def test_a_failing_command_fails_the_stage_with_its_status():
    result = run("broken", "5", "exit 3")
    assert result.returncode == 3
    assert figures(result.stdout)[2] == 3


def test_missing_or_extra_arguments_fail():
    for arguments in [(), ("name",), ("name", "5"), ("name", "5", "true", "more")]:
        result = run(*arguments)
        assert result.returncode == 2, arguments
        assert "usage" in result.stderr
