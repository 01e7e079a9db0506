import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

PASS = ["clean", "tie_near", "tie_in_well", "m1_wide_clear", "m1_narrow_close", "m1_short_run",
        "m3_wide_clear", "m2_narrow_close", "m2_huge_clear", "m4_huge_short", "tm2_clear", "tm2_short"]
FAIL = {
    "tie_far": "LU.b",
    "tie_no_contact": "LU.b",
    "m1_wide_close": "wide Metal1",
    "m3_wide_close": "wide Metal3",
    "m5_wide_close": "wide Metal5",
    "m2_huge_close": "wide Metal2",
    "tm2_close": "wide TopMetal2",
    "m1_wide_below": "wide Metal1",
    "m1_wide_above": "wide Metal1",
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([PYTHON_EXE, str(ROOT / "tests/cases/rule_cases.py"), str(folder)], check=True)
    return folder


def rules(path):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/rules.py"), str(path)], capture_output=True,
                          text=True)


@pytest.mark.parametrize("name", PASS)
def test_passes(cases, name):
    result = rules(cases / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rules: 0 violations" in result.stdout


@pytest.mark.parametrize("name", sorted(FAIL))
def test_fails(cases, name):
    result = rules(cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert FAIL[name] in result.stdout


def test_reports_the_gap(cases):
    result = rules(cases / "m3_wide_close.gds")
    assert "space 0.230 um" in result.stdout


def test_missing_file(tmp_path):
    result = rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(cases):
    result = rules(cases / "garbled.gds")
    assert result.returncode == 2
    assert "unreadable" in result.stderr
