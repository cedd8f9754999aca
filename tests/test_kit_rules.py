import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
DRAW = ROOT / "tests" / "cases" / "kit_rules" / "draw.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# PASSING AND FAILING LAYOUTS
PASSING = [
    "lu_near",
    "lu_in_nwell",
    "m1_wide_pass",
    "m1_at_m2_space",
    "m1_narrow",
    "m1_short_run",
    "m2_wide_pass",
    "m2_narrow",
    "m3_huge_pass",
    "m3_big_narrow",
    "tm2_pass",
    "tm2_short_run",
    "tm2_narrow",
    "tm1_at_tm2_space",
]

# case: the one violation line expected
FAILING = {
    "lu_far": "Activ 1/0 LU.b N+ beyond 20 um of a substrate tie at (27.500, 1.000) um",
    "lu_diagonal": "Activ 1/0 LU.b N+ beyond 20 um of a substrate tie at (17.500, 17.500) um",
    "lu_long": "Activ 1/0 LU.b N+ beyond 20 um of a substrate tie at (24.500, 1.000) um",
    "lu_tie_in_nwell": "Activ 1/0 LU.b N+ beyond 20 um of a substrate tie at (7.500, 1.000) um",
    "m1_wide_fail": "Metal1 8/0 M1.e space below 0.22 um at (1.100, 1.000) um",
    "m2_wide_fail": "Metal2 10/0 M2.e space below 0.24 um at (1.115, 1.000) um",
    "m5_wide_fail": "Metal5 67/0 M5.e space below 0.24 um at (1.115, 1.000) um",
    "m3_huge_fail": "Metal3 30/0 M3.f space below 0.6 um at (11.250, 6.000) um",
    "tm2_fail": "TopMetal2 134/0 TM2.bR space below 5 um at (8.250, 30.000) um",
}


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    # A missing KLayout Python fails the tests, because the check could not run.
    if not Path(PYTHON).is_file():
        pytest.fail(f"no KLayout Python at {PYTHON}")
    folder = tmp_path_factory.mktemp("kit_rules")
    drawn = subprocess.run([PYTHON, str(DRAW), str(folder)],
                           capture_output=True, text=True, timeout=60)
    assert drawn.returncode == 0, drawn.stderr
    return folder


def summary(result):
    match = re.search(r": LU\.b (\d+) violations, spacing (\d+) violations$", result.stdout.strip())
    assert match, result.stdout + result.stderr
    return int(match[1]), int(match[2])


# RULE CASES
@pytest.mark.parametrize("case", PASSING)
def test_passing_layout(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result) == (0, 0)
    assert result.stdout.count("\n") == 1


@pytest.mark.parametrize("case", sorted(FAILING))
def test_failing_layout(cases, case):
    gds = cases / f"{case}.gds"
    result = run(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"{gds}: {FAILING[case]}"
    expected = (1, 0) if case.startswith("lu_") else (0, 1)
    assert summary(result) == expected
    assert len(lines) == 2


def test_one_failing_file_fails_the_run(cases):
    result = run(cases / "m1_wide_pass.gds", cases / "m1_wide_fail.gds")
    assert result.returncode == 1
    assert result.stdout.count("violations, spacing") == 2


# FILES THAT CANNOT BE CHECKED
def test_missing_file(cases):
    result = run(cases / "m1_wide_pass.gds", cases / "nothere.gds")
    assert result.returncode != 0
    assert "nothere.gds: no such file" in result.stdout


def test_garbled_file(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((cases / "m1_wide_pass.gds").read_bytes()[:40])
    result = run(garbled)
    assert result.returncode != 0
    assert "unreadable" in result.stdout


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.touch()
    result = run(empty)
    assert result.returncode != 0
    assert "empty file" in result.stdout


@pytest.mark.parametrize("case", ["no_cell", "empty_cell"])
def test_layout_without_shapes(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_no_arguments(cases):
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
