"""Tests of the own latch-up and wide-metal rule script"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"

# case, latch-up violations, wide-space violations
EXPECTED = [
    ("latchup_near", 0, 0),
    ("latchup_far", 1, 0),
    ("latchup_uncontacted", 1, 0),
    ("latchup_strip", 1, 0),
    ("latchup_strip_twin", 0, 0),
    ("latchup_in_well", 0, 0),
    ("metal1_wide_close", 0, 1),
    ("metal1_wide_clear", 0, 0),
    ("metal1_narrow_close", 0, 0),
    ("metal1_short_run", 0, 0),
    ("metal1_long_run", 0, 1),
    ("metal2_wide_close", 0, 1),
    ("metal2_wide_clear", 0, 0),
    ("metal3_huge_close", 0, 1),
    ("metal3_huge_clear", 0, 0),
    ("topmetal2_wide_close", 0, 1),
    ("topmetal2_wide_clear", 0, 0),
]


def python():
    # the kit's Python carries the klayout module; without it the test must fail
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so the rule script cannot run"
    return executable


def rules(*paths):
    return subprocess.run([python(), str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def draw(case, folder):
    gds = folder / f"{case}.gds"
    subprocess.run([python(), str(ROOT / "tests" / "draw_case.py"), str(CASES / f"{case}.txt"), str(gds)],
                   check=True, timeout=60)
    return gds


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


@pytest.mark.parametrize("case, latchup, wide", EXPECTED)
def test_case(case, latchup, wide, tmp_path):
    print(f"rule case {case}")
    done = rules(draw(case, tmp_path))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "latchup_violations") == latchup
    assert figure(done.stdout, "wide_space_violations") == wide


def test_counts_add_over_files(tmp_path):
    print("two violating layouts in one call")
    done = rules(draw("latchup_far", tmp_path), draw("metal2_wide_close", tmp_path), draw("metal1_long_run", tmp_path))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "latchup_violations") == 1
    assert figure(done.stdout, "wide_space_violations") == 2


def test_missing_gds_fails(tmp_path):
    print("missing GDS")
    done = rules(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "latchup_violations" not in done.stdout


def test_garbled_gds_fails(tmp_path):
    print("garbled GDS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    done = rules(garbled)
    assert done.returncode != 0
    assert "wide_space_violations" not in done.stdout
