"""Tests of the settle bench figures"""

import numpy as np
import pytest

import settle_post
from measure import MeasureError

START = 500e-9


def bench(step, tau=10e-9, ref_tau=20e-9):
    """QG releases 0.5 ns before a 3 ns RCH pulse, after which SENSE jumps to one third of CAT plus step and settles exponentially."""
    time = np.linspace(0, 700e-9, 70001)
    qg = np.where((time > 20e-9) & (time < START - 0.5e-9), 3.3, 0.0)
    rch = np.where((time > START) & (time < START + 3e-9), 3.3, 0.0)
    after = time >= START + 3e-9
    cat = np.where(after, 5.0, 0.0)
    sense = np.where(after, 5.0 / 3 + step * np.exp(-(time - START - 3e-9) / tau), 0.0)
    ref = 1.6 * (1 - np.exp(-time / ref_tau))
    return {"time": time, "v(cat)": cat, "v(sense)": sense, "v(ref)": ref, "v(rch)": rch, "v(qg)": qg}


def test_settling_from_above():
    print("SENSE settling from above")
    result = settle_post.figures(bench(0.05))
    assert result["undershoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["overshoot_mv"] == pytest.approx(150.0, rel=0.01)


def test_settling_from_below():
    print("SENSE settling from below")
    result = settle_post.figures(bench(-0.02))
    assert result["undershoot_mv"] == pytest.approx(60.0, rel=0.01)
    assert result["overshoot_mv"] == pytest.approx(0.0, abs=0.01)


def test_unsettled_ref_fails():
    print("REF still moving at the recharge")
    with pytest.raises(MeasureError, match="REF moves"):
        settle_post.figures(bench(0.05, ref_tau=100e-9))


def test_ref_kicked_by_the_release_passes():
    print("REF kicked by 5 mV between the quench release and RCH")
    waves = bench(0.05)
    kicked = (waves["time"] > START - 0.4e-9) & (waves["time"] < START + 3e-9)
    waves["v(ref)"] = waves["v(ref)"] + np.where(kicked, 0.005, 0.0)
    result = settle_post.figures(waves)
    assert result["overshoot_mv"] == pytest.approx(150.0, rel=0.01)


def test_ref_step_before_the_release_fails():
    print("REF steps by 2 mV 50 ns before the quench release")
    waves = bench(0.05)
    waves["v(ref)"] = waves["v(ref)"] + np.where(waves["time"] > START - 50e-9, 0.002, 0.0)
    with pytest.raises(MeasureError, match="REF moves 2.00 mV"):
        settle_post.figures(waves)


def test_missing_release_fails():
    print("QG never released")
    waves = bench(0.05)
    waves["v(qg)"] = np.full_like(waves["time"], 3.3)
    with pytest.raises(MeasureError):
        settle_post.figures(waves)


def test_not_recharged_fails():
    print("CAT never recharged")
    waves = bench(0.05)
    waves["v(cat)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        settle_post.figures(waves)


def test_missing_file_fails(tmp_path):
    print("no waveform file")
    with pytest.raises(MeasureError):
        settle_post.measure.load(tmp_path / "settle.txt")
