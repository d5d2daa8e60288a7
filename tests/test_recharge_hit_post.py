"""Tests of the recharge-hit bench figures"""

import numpy as np
import pytest

import recharge_hit_post
from measure import MeasureError

NS = 1e-9


def pulse(time, wave, start, stop, value):
    wave[(time >= start * NS) & (time < stop * NS)] = value


def bench(first=(207.0, 212.0, 212.0, 212.2), second=(248.0, 250.0, 251.0, 250.5)):
    """Two regular avalanches, each followed by a hit: (trigger, end, QG set, RG off) in ns."""
    time = np.arange(0, 300, 0.01) * NS
    waves = {name: np.zeros_like(time) for name in ("trig", "xspad.build", "xdut.qg", "xdut.rch")}
    waves["time"] = time
    waves["vdd33"] = np.full_like(time, 3.3)
    waves["vrec"] = np.full_like(time, 5.0)
    waves["cat"] = np.full_like(time, 5.0)
    waves["xdut.rg"] = np.full_like(time, 5.0)
    for regular, (hit, end, quench, rg_off) in ((200.0, first), (240.0, second)):
        pulse(time, waves["trig"], regular, regular + 0.05, 1.0)
        pulse(time, waves["xspad.build"], regular, regular + 0.5, 1.0)
        pulse(time, waves["xdut.qg"], regular + 0.5, regular + 4.0, 3.3)
        pulse(time, waves["xdut.rch"], regular + 5.0, rg_off, 3.3)
        pulse(time, waves["xdut.rg"], regular + 5.0, rg_off, 2.0)
        pulse(time, waves["trig"], hit, hit + 0.05, 1.0)
        pulse(time, waves["cat"], hit, end, 1.0)
        pulse(time, waves["xspad.build"], hit, end, 1.0)
        pulse(time, waves["xdut.qg"], quench, quench + 4.0, 3.3)
    return waves


def test_known_answers():
    result = recharge_hit_post.figures(bench())
    # 1 V over 1 kOhm for 5 ns, against 5 V for 0.5 ns
    assert result["charge_pc"] == pytest.approx(5.0, rel=0.01)
    assert result["normal_charge_pc"] == pytest.approx(2.5, rel=0.01)
    assert result["charge_ratio"] == pytest.approx(2.0, rel=0.02)
    assert result["quench_ns"] == pytest.approx(5.0, abs=0.02)
    assert result["rearm_gap_ns"] == pytest.approx(-0.2, abs=0.02)
    assert result["hits"] == 2


def test_worst_in_both_orders():
    short = (207.0, 209.0, 209.0, 209.1)
    long = (248.0, 254.0, 255.0, 255.3)
    for first, second in ((short, long), ((long[0] - 41, long[1] - 41, long[2] - 41, long[3] - 41),
                                          (short[0] + 41, short[1] + 41, short[2] + 41, short[3] + 41))):
        result = recharge_hit_post.figures(bench(first, second))
        assert result["charge_pc"] == pytest.approx(6.0, rel=0.01)
        assert result["quench_ns"] == pytest.approx(7.0, abs=0.02)
        assert result["rearm_gap_ns"] == pytest.approx(-0.3, abs=0.02)


def test_hit_outside_recharge_fails():
    waves = bench()
    waves["xdut.rch"][:] = 0.0
    with pytest.raises(MeasureError):
        recharge_hit_post.figures(waves)


def test_unquenched_hit_fails():
    waves = bench()
    time = waves["time"]
    waves["xdut.qg"][(time > 205 * NS) & (time < 240 * NS)] = 0.0
    with pytest.raises(MeasureError):
        recharge_hit_post.figures(waves)


def test_missing_hit_fails():
    waves = bench()
    time = waves["time"]
    waves["trig"][(time > 205 * NS) & (time < 240 * NS)] = 0.0
    waves["trig"][(time > 245 * NS)] = 0.0
    with pytest.raises(MeasureError):
        recharge_hit_post.figures(waves)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        recharge_hit_post.main()
