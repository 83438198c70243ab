import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "check_rules.py"
DRAW = ROOT / "tests" / "cases" / "draw_rule_cases.py"


def kit_python():
    # The klayout module lives in the kit's Python, not in the test venv. Without it the
    # check cannot run, so the tests fail rather than skip.
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "PYTHON_EXE must name the kit's Python"
    return python


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([kit_python(), str(DRAW), str(folder)], check=True, timeout=120)
    return folder


def run_check(*paths):
    result = subprocess.run([kit_python(), str(CHECK), *map(str, paths)], capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


@pytest.mark.parametrize("case, status, text", [
    ("latchup_met", 0, "farthest N+ outside a well 19.900 um from a substrate tie"),
    ("latchup_missed", 1, "farthest N+ outside a well 20.100 um from a substrate tie"),
    ("latchup_no_tie", 1, "no substrate tie in reach: missed"),
    ("metal1_met", 0, "Metal1 space beside lines wider than 0.3 um over runs above 1 um"
                      " (at least 0.22 um): met"),
    ("metal1_missed", 1, "Metal1 space beside lines wider than 0.3 um over runs above 1 um"
                         " (at least 0.22 um): missed 1 times, closest 0.210 um"),
    ("metal1_short_run", 0, "(at least 0.22 um): met"),
    ("metal1_narrow", 0, "(at least 0.22 um): met"),
    ("metal2_met", 0, "Metal2 space beside lines wider than 0.39 um over runs above 1 um"
                      " (at least 0.24 um): met"),
    ("metal2_missed", 1, "(at least 0.24 um): missed 1 times, closest 0.230 um"),
    ("metal3_wide_met", 0, "Metal3 space beside lines wider than 10 um over runs above 10 um"
                           " (at least 0.6 um): met"),
    ("metal3_wide_missed", 1, "Metal3 space beside lines wider than 10 um over runs above"
                              " 10 um (at least 0.6 um): missed 1 times, closest 0.590 um"),
    ("metal3_wide_short_run", 0, "Metal3 space beside lines wider than 10 um over runs above"
                                 " 10 um (at least 0.6 um): met"),
    ("topmetal2_met", 0, "TopMetal2 space beside lines wider than 5 um over runs above 50 um"
                         " (at least 5 um): met"),
    ("topmetal2_missed", 1, "(at least 5 um): missed 1 times, closest 4.900 um"),
    ("topmetal2_short_run", 0, "(at least 5 um): met"),
])
def test_case(cases, case, status, text):
    code, output, errors = run_check(cases / f"{case}.gds")
    assert code == status, output + errors
    assert text in output


def test_wide_metal3_pair_still_meets_the_narrow_rule(cases):
    _, output, _ = run_check(cases / "metal3_wide_missed.gds")
    assert ("Metal3 space beside lines wider than 0.39 um over runs above 1 um"
            " (at least 0.24 um): met") in output


def test_one_miss_fails_the_run(cases):
    code, output, _ = run_check(cases / "metal1_met.gds", cases / "metal1_missed.gds")
    assert code == 1
    assert "metal1_met.gds: Metal1" in output and "metal1_missed.gds: Metal1" in output


def test_missing_file(tmp_path):
    code, output, errors = run_check(tmp_path / "absent.gds")
    assert code == 2 and output == ""
    assert "absent.gds: no such file" in errors


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, output, errors = run_check(path)
    # KLayout itself warns on stdout, so only the absence of a report is checked there
    assert code == 2 and "LU.b" not in output
    assert "garbled.gds: cannot read" in errors


def test_no_file_named():
    code, _, errors = run_check()
    assert code == 2 and "usage" in errors
