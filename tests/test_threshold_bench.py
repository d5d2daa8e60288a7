"""Tests of the threshold bench measurement"""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "threshold.sp"


def bench_parts():
    """The draw source, its parameters and the .control block of the bench."""
    text = BENCH.read_text()
    params = "\n".join(line for line in text.splitlines() if line.startswith(".param"))
    draw = "\n".join(line for line in text.splitlines() if line.startswith(("vdraw_level", "bdraw")))
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    if not params or not draw or ".endc" not in control:
        raise AssertionError("the bench has lost its draw source or its .control block")
    return params, draw, control


def run(tmp_path, detb, collector_ref="1.7 - 0.2 * v(cat)", follow_ref="1.9"):
    """Run the bench's measurement on a stand-in circuit and return its printed figures.

    CAT hangs from 5 V through 1 kOhm, so CAT at rest is 5 V exactly, and DETB
    is an ideal comparator on CAT. The npn nodes are fixed functions of CAT.
    """
    params, draw, control = bench_parts()
    deck = f"""threshold bench stand-in
.param vdd=3.3 vrec=5
{params}
vdd33 vdd33 0 3.3
vcat_source cat_source 0 5
rcat cat_source cat 1k
{draw}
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
    code, figures, _ = run(tmp_path, falling_at(4.95))
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(50.0, abs=0.05)


def test_cathode_pulled_down(tmp_path):
    # 5 mA through the tanh limit against 1 kOhm from 5 V settles at 0.112 V
    _, figures, _ = run(tmp_path, falling_at(4.9))
    assert figures["cat_low_v"] == pytest.approx(0.112, abs=0.002)


def test_largest_vce_in_either_order(tmp_path):
    # the REF collector peaks with CAT at its lowest
    _, figures, _ = run(tmp_path, falling_at(4.9))
    assert figures["vce_max_v"] == pytest.approx(1.2 - 0.2 * figures["cat_low_v"], abs=1e-4)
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
    # DETB low only while CAT is between 4.7 V and 4.88 V
    window = "3.3 - 1.65 * (tanh((4.88 - v(cat)) * 300) + 1) * (tanh((v(cat) - 4.7) * 300) + 1) / 2"
    code, figures, output = run(tmp_path, window)
    assert code != 0
    assert "offset_mv" not in figures
    assert "monotonically" in output
