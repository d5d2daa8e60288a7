"""Tests of the awake power-up bench figures"""

import numpy as np
import pytest

import powerup_awake_post
from measure import MeasureError

NS = 1e-9


def bench(arm_rise=150.0, cat_end=4.98, pulses=()):
    time = np.arange(0, 300, 0.01) * NS
    waves = {
        "time": time,
        "vdd33": np.full_like(time, 3.3),
        "vdd12": np.full_like(time, 1.2),
        "vrec": np.full_like(time, 5.0),
        "cat": np.where(time > 140 * NS, cat_end, 0.0),
        "xdut.arm": np.where(time > arm_rise * NS, 3.3, 0.0),
        "xdut.detb": np.where(time > 140 * NS, 3.3, 0.0),
        "xdut.rch": np.where((time > 130 * NS) & (time < 145 * NS), 3.3, 0.0),
        "xdut.qg": np.where(time < 120 * NS, 3.3, 0.0),
        "pulse": np.zeros_like(time),
    }
    for start in pulses:
        waves["pulse"][(time > start * NS) & (time < (start + 3) * NS)] = 1.2
    return waves


def test_known_answers():
    result = powerup_awake_post.figures(bench())
    assert result["armed"] == 1
    assert result["cat_drop_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["false_pulses"] == 0
    assert result["ready_ns"] == pytest.approx(150.0, abs=0.02)


def test_pulses_are_counted():
    assert powerup_awake_post.figures(bench(pulses=(100.0, 200.0)))["false_pulses"] == 2


def test_not_armed_at_the_end():
    waves = bench()
    waves["xdut.qg"][-100:] = 3.3
    assert powerup_awake_post.figures(waves)["armed"] == 0


def test_never_armed_fails():
    with pytest.raises(MeasureError):
        powerup_awake_post.figures(bench(arm_rise=400.0))


def test_short_run_fails():
    waves = {name: value[:5000] for name, value in bench().items()}
    with pytest.raises(MeasureError):
        powerup_awake_post.figures(waves)
