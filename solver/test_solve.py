import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOLVE = ROOT / "solver" / "solve.py"


def run(model, answer, python=sys.executable):
    return subprocess.run([python, str(SOLVE), str(model), str(answer)], capture_output=True, text=True, timeout=120)


def test_toy_model_is_solved_in_order(tmp_path):
    result = run(CASES / "solver_toy.json", tmp_path / "answer.json")
    assert result.returncode == 0, result.stderr
    answer = json.loads((tmp_path / "answer.json").read_text())
    assert answer["status"] == "OPTIMAL"
    assert answer["objective"] == [8, 1]
    values = answer["values"]
    assert values["width"] == 8 and values["d"] == abs(values["a"] - values["b"] + 2)


def test_two_runs_give_the_same_bytes(tmp_path):
    for name in ["first.json", "second.json"]:
        assert run(CASES / "solver_toy.json", tmp_path / name).returncode == 0
    assert (tmp_path / "first.json").read_bytes() == (tmp_path / "second.json").read_bytes()


def test_infeasible_model_fails_and_writes_nothing(tmp_path):
    result = run(CASES / "solver_infeasible.json", tmp_path / "answer.json")
    assert result.returncode == 1
    assert "INFEASIBLE" in result.stdout + result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_tiny_work_limit_fails_and_writes_nothing(tmp_path):
    result = run(CASES / "solver_tiny_limit.json", tmp_path / "answer.json")
    assert result.returncode == 1
    assert "no answer written" in result.stderr
    assert "OPTIMAL" not in result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_garbled_model_fails_and_writes_nothing(tmp_path):
    result = run(CASES / "solver_garbled.json", tmp_path / "answer.json")
    assert result.returncode == 2
    assert "not JSON" in result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_more_than_one_worker_is_refused(tmp_path):
    result = run(CASES / "solver_two_workers.json", tmp_path / "answer.json")
    assert result.returncode == 2
    assert "one worker" in result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_missing_ortools_fails_and_writes_nothing(tmp_path):
    # the system's Python in isolated mode has no OR-Tools
    result = subprocess.run(["/usr/bin/python3", "-I", str(SOLVE), str(CASES / "solver_toy.json"), str(tmp_path / "answer.json")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "OR-Tools is not installed" in result.stderr
    assert not (tmp_path / "answer.json").exists()


def test_stretched_and_optional_runs(tmp_path):
    # Run a (from 0, size 2 + la) must end by 3 while b (from 3) is present; b's presence is
    # worth more than la's last two steps, so b stays and la stops at 1.
    result = run(CASES / "solver_runs.json", tmp_path / "answer.json")
    assert result.returncode == 0, result.stderr
    values = json.loads((tmp_path / "answer.json").read_text())["values"]
    assert (values["pb"], values["la"]) == (1, 1)


def test_presence_that_is_not_zero_or_one_is_refused(tmp_path):
    result = run(CASES / "solver_bad_presence.json", tmp_path / "answer.json")
    assert result.returncode == 2
    assert "not a 0-1 variable" in result.stderr
    assert not (tmp_path / "answer.json").exists()
