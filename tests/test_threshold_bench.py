"""Tests of the threshold bench measurement"""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "threshold.sp"


def bench_parts():
    """The cathode's forcing source and the .control block of the bench."""
    text = BENCH.read_text()
    force = "\n".join(line for line in text.splitlines() if line.startswith(("vlevel", "bforce", "+ * (v(cat)")))
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    if force.count("\n") != 2 or ".endc" not in control:
        raise AssertionError("the bench has lost its forcing source or its .control block")
    return force, control


def run(tmp_path, detb, collector_ref="1.7 - 0.2 * v(cat)", follow_ref="1.9", rest=5.0):
    """Run the bench's measurement on a stand-in circuit and return its printed figures.

    CAT hangs from the rest level (5 V unless given) through 1 kOhm, VREC is 5 V, and DETB
    is an ideal comparator on CAT. The npn nodes are fixed functions of CAT.
    """
    force, control = bench_parts()
    deck = f"""threshold bench stand-in
.param vdd=3.3 vrec=5
vdd33 vdd33 0 3.3
vrec vrec 0 5
vcat_source cat_source 0 {rest}
rcat cat_source cat 1k
{force}
bdetb detb 0 v = {detb}
xcomparator cat stand_in
.subckt stand_in cat
bemitter emitter 0 v = 0.5
bcollector_sense collector_sense 0 v = 0.5 + 0.2 * v(cat)
bcollector_ref collector_ref 0 v = {collector_ref}
bfollow_collector follow_collector 0 v = 3.0
bfollow_sense follow_sense 0 v = 2.0
bfollow_ref follow_ref 0 v = {follow_ref}
.ends
{control}
.end
"""
    path = tmp_path / "stand_in.sp"
    path.write_text(deck)
    print(f"running the threshold measurement on {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", done.stdout, re.MULTILINE):
        figures[name] = float(value)
    return done.returncode, figures, done.stdout


def falling_at(level):
    return f"1.65 * (1 + tanh((v(cat) - {level}) * 300))"


def test_known_offsets(tmp_path):
    code, figures, _ = run(tmp_path, falling_at(4.88))
    assert code == 0
    assert figures["cat_rest"] == pytest.approx(5.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(-20.0, abs=0.05)
    code, figures, _ = run(tmp_path, falling_at(4.94))
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(40.0, abs=0.05)


def test_offset_from_the_rest_level(tmp_path):
    # CAT rests 20 mV below VREC, so the threshold is 4.88 V
    code, figures, _ = run(tmp_path, falling_at(4.87), rest=4.98)
    assert code == 0
    assert figures["cat_rest"] == pytest.approx(4.98, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(-10.0, abs=0.05)


def test_cathode_ramped_to_zero(tmp_path):
    # the forced ramp ends at 0 V, 1 mOhm against 1 kOhm from 5 V
    _, figures, _ = run(tmp_path, falling_at(4.9))
    assert figures["cat_low_v"] == pytest.approx(0.0, abs=1e-4)


def test_largest_vce_in_either_order(tmp_path):
    # the REF collector peaks with CAT at its lowest, 1.7 V at 0 V
    _, figures, _ = run(tmp_path, falling_at(4.9))
    assert figures["vce_max_v"] == pytest.approx(1.2, abs=1e-4)
    # the REF follower is the largest instead
    _, figures, _ = run(tmp_path, falling_at(4.9), collector_ref="1.0", follow_ref="1.5")
    assert figures["vce_max_v"] == pytest.approx(1.5, abs=1e-6)


def test_rising_detb_fails(tmp_path):
    code, figures, output = run(tmp_path, "1.65 * (1 - tanh((v(cat) - 4.88) * 300))")
    assert code != 0
    assert "offset_mv" not in figures
    assert "already low" in output


def test_detb_that_never_falls_fails(tmp_path):
    code, figures, output = run(tmp_path, "3.3")
    assert code != 0
    assert "offset_mv" not in figures
    assert "never fell" in output


def test_detb_that_rises_again_fails(tmp_path):
    # DETB low only while CAT is between 4.7 V and 4.88 V, below the window
    window = "3.3 - 1.65 * (tanh((4.88 - v(cat)) * 300) + 1) * (tanh((v(cat) - 4.7) * 300) + 1) / 2"
    code, figures, output = run(tmp_path, window)
    assert code != 0
    assert "offset_mv" not in figures
    assert "monotonically" in output
    # DETB low only while CAT is between 4.85 V and 4.88 V, inside the window
    window = "3.3 - 1.65 * (tanh((4.88 - v(cat)) * 3000) + 1) * (tanh((v(cat) - 4.85) * 3000) + 1) / 2"
    code, figures, output = run(tmp_path, window)
    assert code != 0
    assert "offset_mv" not in figures
    assert "monotonically" in output


def test_trip_outside_the_fine_ramp_fails(tmp_path):
    # 30 mV and 200 mV below VREC, outside 50 to 190 mV
    code, figures, output = run(tmp_path, falling_at(4.97))
    assert code != 0
    assert "offset_mv" not in figures
    assert "above the fine part" in output
    code, figures, output = run(tmp_path, falling_at(4.80))
    assert code != 0
    assert "offset_mv" not in figures
    assert "below the fine part" in output


def test_offset_between_steps(tmp_path):
    # a trip 12.73 mV below the threshold, off the 0.5 mV grid
    code, figures, _ = run(tmp_path, falling_at(4.88727))
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-12.73, abs=0.02)
