import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ["lu_b", "m1_wide", "metal2_wide", "metal2_10_um", "metal3_wide", "metal3_10_um",
           "metal4_wide", "metal4_10_um", "metal5_wide", "metal5_10_um", "topmetal2_wide"]


@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(CASES)], check=True)


def rules(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.removesuffix("_violations")] = int(value)
    return done.returncode, figures, done.stderr


def test_clean_case_passes():
    code, figures, _ = rules(CASES / "clean.gds")
    assert code == 0
    assert figures == {name: 0 for name in FIGURES}


@pytest.mark.parametrize("case, figure, count", [
    ("lu_b", "lu_b", 2),
    ("metal1_wide", "m1_wide", 1),
    ("metal2_wide", "metal2_wide", 1),
    ("metal3_wide", "metal3_wide", 1),
    ("metal4_wide", "metal4_wide", 1),
    ("metal5_wide", "metal5_wide", 1),
    ("metal4_10um", "metal4_10_um", 1),
    ("topmetal2_wide", "topmetal2_wide", 1),
])
def test_each_violation_fails_on_its_own_rule(case, figure, count):
    code, figures, _ = rules(CASES / f"{case}.gds")
    assert code == 1
    assert figures[figure] == count
    assert sum(figures.values()) == count


@pytest.mark.parametrize("arguments", [
    [CASES / "garbled.gds"],
    [CASES / "empty.gds"],
    [CASES / "missing.gds"],
    [],
])
def test_unreadable_or_missing_layout_fails(arguments):
    code, figures, error = rules(*arguments)
    assert code == 2
    assert not figures
    assert error
