import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "lef_read.py"

spec = importlib.util.spec_from_file_location("lef_read", SCRIPT)
lef_read = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_read)

TECH = os.path.expandvars(lef_read.TECH_LEF)
COMMITTED = sorted(str(path) for path in (ROOT / "lef").glob("*.lef"))
SITE = str(ROOT / "lef" / "ke12_site.lef")
INV = str(ROOT / "lef" / "ke12_inv_1.lef")


# JUDGE, ON WRITTEN LOGS

def clean_log(paths):
    lines = [f"[INFO ODB-0227] LEF file: {path}, created 1 library cells" for path in [TECH] + paths]
    lines += ["keslice-site ke12site", "keslice-macro ke12_inv_1"]
    return "\n".join(lines)


def test_clean_log_passes():
    assert lef_read.judge(clean_log([SITE, INV]), 0, TECH, [SITE, INV]) == []


def test_warning_fails():
    log = clean_log([SITE, INV]) + "\n[WARNING ODB-0186] macro ke12_inv_1 references unknown site ke12site"
    assert any("ODB-0186" in problem for problem in lef_read.judge(log, 0, TECH, [SITE, INV]))


def test_exit_status_fails():
    assert lef_read.judge(clean_log([SITE, INV]), 1, TECH, [SITE, INV])


def test_file_not_reported_fails():
    log = clean_log([SITE])
    problems = lef_read.judge(log, 0, TECH, [SITE, INV])
    assert any(INV in problem for problem in problems)


def test_macro_not_created_fails():
    log = clean_log([SITE, INV]).replace("keslice-macro ke12_inv_1", "")
    assert lef_read.judge(log, 0, TECH, [SITE, INV]) == ["macro ke12_inv_1 is stated but was not created"]


def test_missing_file_fails():
    with pytest.raises(lef_read.Failure, match="no such file"):
        lef_read.run(TECH, [str(CASES / "no_such.lef")])


def test_no_file_fails():
    with pytest.raises(lef_read.Failure, match="no LEF file"):
        lef_read.run(TECH, [])


def test_missing_openroad_fails():
    with pytest.raises(lef_read.Failure, match="not installed"):
        lef_read.run(TECH, [SITE], openroad=str(CASES / "nokit" / "openroad"))


# OPENROAD

def test_committed_lef_reads_clean():
    problems, log = lef_read.run(TECH, COMMITTED)
    assert problems == [], log


def test_site_class_without_blank_fails():
    problems, _ = lef_read.run(TECH, [str(CASES / "site_class_no_blank.lef"), INV])
    assert any("syntax error" in problem for problem in problems)
    assert "site ke12site is stated but was not created" in problems


def test_unknown_site_fails():
    problems, _ = lef_read.run(TECH, [SITE, str(CASES / "macro_unknown_site.lef")])
    assert any("unknown site" in problem for problem in problems)


def test_truncated_macro_fails():
    problems, _ = lef_read.run(TECH, [SITE, str(CASES / "macro_truncated.lef")])
    assert problems
