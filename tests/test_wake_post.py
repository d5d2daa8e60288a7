"""Tests of the wake bench figures"""

import numpy as np
import pytest

import wake_post
from measure import MeasureError

NS = 1e-9


def bench(first_pulse=250.0, stray_pulse=None, sleep_amps=(2e-6, 1e-6), extra=(), recharge_amps=150e-6):
    time = np.arange(0, 400, 0.01) * NS
    waves = {
        "time": time,
        "pd": np.where(time < 100 * NS, 1.2, 0.0),
        "vdd12": np.full_like(time, 1.2),
        "trig": np.where(((time % (10 * NS)) < 0.05 * NS) & (time > 195 * NS), 1.0, 0.0),
        "pulse": np.zeros_like(time),
        "col": np.where(time < 50 * NS, 1.0, 1.3),
        "emi": np.zeros_like(time),
        "b": np.zeros_like(time),
    }
    waves["trig"][0] = 0.0
    for start in [first_pulse] + ([stray_pulse] if stray_pulse else []) + list(extra):
        waves["pulse"][(time > start * NS) & (time < (start + 4) * NS)] = 1.2
    for source, amps in zip(wake_post.SLEEP_SOURCES.values(), sleep_amps):
        waves[f"i(v.{source})"] = np.full_like(time, -amps)
    waves[f"i(v.{wake_post.RECHARGE_SOURCE})"] = np.full_like(time, -recharge_amps)
    return waves


FOUND = [("xq", "npn13g2", ["col", "b", "emi", "0"]), ("xm", "sg13_hv_nmos", ["col", "b", "0", "0"])]


def test_known_answers():
    print("wake figures of a known run")
    result = wake_post.figures(bench(), FOUND)
    assert result["ipd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert result["ipd33_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result["ipd12_ua"] == pytest.approx(1.0, rel=1e-3)
    assert result["ivrec_sleep_ua"] == pytest.approx(150.0, rel=1e-3)
    assert result["wake_ns"] == pytest.approx(150.0, abs=0.02)
    result = wake_post.figures(bench(first_pulse=230.0), FOUND)
    assert result["wake_ns"] == pytest.approx(130.0, abs=0.02)
    assert result["false_pulses"] == 0
    assert result["vce_max_v"] == pytest.approx(1.3)
    assert result["junction_max_v"] == pytest.approx(1.3)
    assert result["veb_max_v"] == 0.0


def test_pulse_without_avalanche_is_counted():
    # a PULSE in sleep, before any trigger
    result = wake_post.figures(bench(stray_pulse=120.0), FOUND)
    assert result["false_pulses"] == 1
    # a second PULSE with no trigger since the first
    result = wake_post.figures(bench(first_pulse=250.0, extra=(255.5,)), FOUND)
    assert result["false_pulses"] == 1
    # a late PULSE still has its trigger
    result = wake_post.figures(bench(first_pulse=255.0, extra=(267.0,)), FOUND)
    assert result["false_pulses"] == 0


def test_no_pulse_fails():
    waves = bench()
    waves["pulse"][:] = 0.0
    with pytest.raises(MeasureError):
        wake_post.figures(waves, FOUND)


def test_wake_counts_from_the_last_release():
    # a false PULSE in sleep must not be taken as the first valid quench
    waves = bench(stray_pulse=120.0)
    waves["pd"] = np.where((waves["time"] < 50 * NS) | ((waves["time"] > 90 * NS) & (waves["time"] < 200 * NS)), 1.2, 0.0)
    result = wake_post.figures(waves, FOUND)
    assert result["wake_ns"] == pytest.approx(50.0, abs=0.02)
    assert result["false_pulses"] == 1


def test_reverse_current_does_not_cancel():
    print("a rail that returns current in sleep")
    # 3 uA into VDD33 and 2 uA out of VDD12 give 5 uA, not 1 uA
    for amps, total in (((3e-6, -2e-6), 5.0), ((-2e-6, 3e-6), 5.0)):
        result = wake_post.figures(bench(sleep_amps=amps), FOUND)
        assert result["ipd_ua"] == pytest.approx(total, rel=1e-3)


def test_missing_rail_current_fails():
    print("no VDD12 current in the raw file")
    waves = bench()
    del waves[f"i(v.{wake_post.SLEEP_SOURCES['ipd12_ua']})"]
    with pytest.raises(MeasureError):
        wake_post.figures(waves, FOUND)
