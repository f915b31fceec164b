#!/usr/bin/env python3

import argparse
import json
import math
import sys
from pathlib import Path

MODEL_FORMAT = "keslice-model-1"
ANSWER_FORMAT = "keslice-answer-1"
SENSES = ("<=", ">=", "==")


class Failure(Exception):
    pass


# MODEL

def read_model(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    try:
        model = json.loads(text)
    except json.JSONDecodeError as error:
        raise Failure(f"{path}: not JSON: {error}")
    if not isinstance(model, dict) or model.get("format") != MODEL_FORMAT:
        raise Failure(f"{path}: not a {MODEL_FORMAT} model")
    return model


def integer(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise Failure(f"{what}: {value!r} is not an integer")
    return value


def terms(entry, variables, what):
    found = entry.get("terms")
    if not isinstance(found, list) or not found:
        raise Failure(f"{what}: no terms")
    result = []
    for term in found:
        if not (isinstance(term, list) and len(term) == 2 and term[0] in variables):
            raise Failure(f"{what}: {term!r} is not a [variable, coefficient] pair of a declared variable")
        result.append((variables[term[0]], integer(term[1], what)))
    return result


def build(model, cp_model):
    """A CP-SAT model with the same variables and constraints, and the objectives' expressions."""
    built = cp_model.CpModel()
    variables = {}
    domains = {}
    for entry in model.get("variables", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in variables:
            raise Failure(f"variable {name!r} is unnamed or declared twice")
        lower, upper = integer(entry.get("lb"), name), integer(entry.get("ub"), name)
        if lower > upper:
            raise Failure(f"variable {name}: lb {lower} is above ub {upper}")
        variables[name] = built.NewIntVar(lower, upper, name)
        domains[name] = (lower, upper)
    if not variables:
        raise Failure("the model declares no variable")

    for entry in model.get("linear", []):
        what = f"linear {entry.get('name')}"
        expression = sum(coefficient * variable for variable, coefficient in terms(entry, variables, what))
        right = integer(entry.get("rhs"), what)
        sense = entry.get("sense")
        if sense not in SENSES:
            raise Failure(f"{what}: sense {sense!r} is not one of {', '.join(SENSES)}")
        if sense == "<=":
            built.Add(expression <= right)
        elif sense == ">=":
            built.Add(expression >= right)
        else:
            built.Add(expression == right)

    for entry in model.get("abs", []):
        what = f"abs {entry.get('name')}"
        target = entry.get("target")
        if target not in variables:
            raise Failure(f"{what}: target {target!r} is not a declared variable")
        pairs = terms(entry, variables, what)
        constant = integer(entry.get("constant", 0), what)
        expression = sum(coefficient * variable for variable, coefficient in pairs) + constant
        bound = sum(abs(coefficient) * max(abs(value) for value in domains[term[0]]) for (_, coefficient), term in zip(pairs, entry["terms"])) + abs(constant)
        inner = built.NewIntVar(-bound, bound, f"{target}_inner")
        built.Add(inner == expression)
        built.AddAbsEquality(variables[target], inner)

    for entry in model.get("no_overlap", []):
        what = f"no_overlap {entry.get('name')}"
        items = entry.get("items")
        if not isinstance(items, list) or len(items) < 2:
            raise Failure(f"{what}: fewer than two items")
        intervals = []
        for index, item in enumerate(items):
            start = item.get("start") if isinstance(item, dict) else None
            if start not in variables:
                raise Failure(f"{what}: item {index} starts at {start!r}, not a declared variable")
            size = integer(item.get("size"), what)
            if size <= 0:
                raise Failure(f"{what}: item {index} has size {size}")
            label = f"{entry.get('name')}_{index}"
            length = item.get("length")
            present = item.get("present")
            for key, value in (("length", length), ("present", present)):
                if value is not None and value not in variables:
                    raise Failure(f"{what}: item {index} names {key} {value!r}, not a declared variable")
            if present is not None and not (0 <= domains[present][0] and domains[present][1] <= 1):
                raise Failure(f"{what}: item {index}: presence {present} is not a 0-1 variable")
            if length is None:
                size_expression = size
                end = variables[start] + size
            else:
                size_expression = variables[length] + size
                end = built.NewIntVar(domains[start][0] + domains[length][0] + size, domains[start][1] + domains[length][1] + size, f"{label}_end")
                built.Add(end == variables[start] + variables[length] + size)
            if present is None:
                intervals.append(built.NewIntervalVar(variables[start], size_expression, end, label))
            else:
                intervals.append(built.NewOptionalIntervalVar(variables[start], size_expression, end, variables[present], label))
        built.AddNoOverlap(intervals)

    objectives = []
    for entry in model.get("objective", []):
        what = f"objective {entry.get('name')}"
        objectives.append(sum(coefficient * variable for variable, coefficient in terms(entry, variables, what)))
    if not objectives:
        raise Failure("the model has no objective")
    return built, variables, objectives


def limits(model):
    found = model.get("limits")
    if not isinstance(found, dict):
        raise Failure("the model states no limits")
    seed = integer(found.get("seed"), "limits.seed")
    workers = integer(found.get("workers"), "limits.workers")
    work = found.get("deterministic_time")
    if isinstance(work, bool) or not isinstance(work, (int, float)) or not math.isfinite(work) or work <= 0:
        raise Failure(f"limits.deterministic_time: {work!r} is not a positive count")
    if workers != 1:
        raise Failure(f"limits.workers is {workers}; the solve must use one worker to be repeatable")
    return seed, workers, float(work)


# SOLVE

def solve(model, cp_model):
    """Minimises the objectives in order, each fixed at its optimum before the next. Returns the
    status name, the values, the objective values and the work of each stage."""
    built, variables, objectives = build(model, cp_model)
    seed, workers, work = limits(model)
    found = []
    stages = []
    solution = None
    for index, objective in enumerate(objectives):
        built.Minimize(objective)
        if solution is not None:
            built.ClearHints()
            for name, variable in variables.items():
                built.AddHint(variable, solution[name])
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = workers
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = work
        status = solver.Solve(built)
        name = solver.StatusName(status)
        stages.append({
            "objective": model["objective"][index].get("name"),
            "status": name,
            "deterministic_time": round(solver.deterministic_time, 6),
            "conflicts": solver.NumConflicts(),
            "branches": solver.NumBranches(),
        })
        if status != cp_model.OPTIMAL:
            return name, None, found, stages
        value = int(round(solver.ObjectiveValue()))
        found.append(value)
        solution = {name: solver.Value(variable) for name, variable in variables.items()}
        built.Add(objective == value)
    return "OPTIMAL", solution, found, stages


def answer_text(model, values, objectives, stages, size):
    answer = {
        "format": ANSWER_FORMAT,
        "name": model.get("name"),
        "status": "OPTIMAL",
        "objective": objectives,
        "values": dict(sorted(values.items())),
        "work": stages,
        "size": size,
    }
    return json.dumps(answer, indent=1, sort_keys=False) + "\n"


def model_size(model):
    return {
        "variables": len(model.get("variables", [])),
        "linear": len(model.get("linear", [])),
        "abs": len(model.get("abs", [])),
        "no_overlap": len(model.get("no_overlap", [])),
        "objectives": len(model.get("objective", [])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solves a keslice model in OR-Tools CP-SAT and writes the answer only when it is optimal.")
    parser.add_argument("model")
    parser.add_argument("answer")
    arguments = parser.parse_args(argv)
    try:
        try:
            from ortools.sat.python import cp_model
        except ImportError:
            raise Failure("OR-Tools is not installed (pip install -r solver/requirements.txt)")
        model = read_model(arguments.model)
        status, values, objectives, stages = solve(model, cp_model)
        for stage in stages:
            print(f"solve: {stage['objective']}: {stage['status']}, deterministic time {stage['deterministic_time']}, "
                  f"{stage['conflicts']} conflicts, {stage['branches']} branches")
        if status != "OPTIMAL":
            print(f"solve: status {status}; no answer written", file=sys.stderr)
            return 1
        Path(arguments.answer).write_text(answer_text(model, values, objectives, stages, model_size(model)))
        print(f"solve: OPTIMAL, objectives {objectives}, wrote {arguments.answer}")
        return 0
    except Failure as failure:
        print(f"solve: {failure}; no answer written", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
