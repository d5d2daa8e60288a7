"""Tests of the settle bench figures"""

import numpy as np
import pytest

import settle_post
from measure import MeasureError


def bench(step, tau=10e-9):
    """SENSE jumps to one third of CAT plus step, then settles exponentially."""
    time = np.linspace(0, 200e-9, 20001)
    hold = np.where(time < 50e-9, 1.0, 0.0)
    cat = np.where(time < 50e-9, 0.0, 5.0)
    sense = np.where(time < 50e-9, 0.0, 5.0 / 3 + step * np.exp(-(time - 50e-9) / tau))
    return {"time": time, "v(cat)": cat, "v(sense)": sense, "v(hold)": hold}


def test_settling_from_above():
    result = settle_post.figures(bench(0.05))
    assert result["undershoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["overshoot_mv"] == pytest.approx(150.0, rel=0.01)


def test_settling_from_below():
    result = settle_post.figures(bench(-0.02))
    assert result["undershoot_mv"] == pytest.approx(60.0, rel=0.01)
    assert result["overshoot_mv"] == pytest.approx(0.0, abs=0.01)


def test_not_recharged_fails():
    waves = bench(0.05)
    waves["v(cat)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        settle_post.figures(waves)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        settle_post.measure.load(tmp_path / "settle.txt")
