"""Tests of the re-arm sweep figures"""

import numpy as np
import pytest

import rearm_sweep_post
from measure import MeasureError

NS = 1e-9


def bench(hit=207.0, avalanche=True, quench_sets=(200.8, 208.0), armed_end=True):
    time = np.arange(0, 240, 0.01) * NS
    waves = {name: np.zeros_like(time) for name in ("trig", "xspad.latch", "xspad.build", "xdut.qg", "xdut.rch")}
    waves["time"] = time
    waves["vdd33"] = np.full_like(time, 3.3)
    waves["cat"] = np.full_like(time, 5.0)
    waves["cat"][(time > 201 * NS) & (time < 206 * NS)] = 0.0
    waves["cat"][(time >= 206 * NS) & (time < 210 * NS)] = 2.0
    for start in (200.0, hit):
        waves["trig"][(time >= start * NS) & (time < (start + 0.05) * NS)] = 1.0
    waves["xspad.latch"][(time >= 200.05 * NS) & (time < 201 * NS)] = 1.0
    waves["xspad.build"][(time >= 200.05 * NS) & (time < 201 * NS)] = 1.0
    if avalanche:
        waves["xspad.latch"][(time >= (hit + 0.05) * NS) & (time < (hit + 1) * NS)] = 1.0
        waves["xspad.build"][(time >= (hit + 0.05) * NS) & (time < (hit + 1) * NS)] = 1.0
    for start in quench_sets:
        waves["xdut.qg"][(time >= start * NS) & (time < (start + 4) * NS)] = 3.3
    waves["xdut.arm"] = np.where(time > 220 * NS, 3.3, 0.0) if armed_end else np.zeros_like(time)
    waves["xdut.detb"] = np.full_like(time, 3.3)
    return waves


def test_known_answers():
    result = rearm_sweep_post.figures(bench())
    assert result["hit_cat_v"] == pytest.approx(2.0)
    assert result["avalanche"] == 1
    assert result["quenches"] == 1
    assert result["quench_ns"] == pytest.approx(1.0, abs=0.02)
    # 2 V over 1 kOhm for 0.95 ns, after the hit only
    assert result["charge_pc"] == pytest.approx(1.9, rel=0.02)
    assert result["rearmed"] == 1
    assert result["passed"] == 1


def test_no_avalanche_needs_no_quench():
    result = rearm_sweep_post.figures(bench(hit=203.0, avalanche=False, quench_sets=(200.8,)))
    assert result["avalanche"] == 0
    assert result["passed"] == 1
    result = rearm_sweep_post.figures(bench(hit=203.0, avalanche=False))
    assert result["passed"] == 0


def test_double_quench_fails_the_case():
    result = rearm_sweep_post.figures(bench(quench_sets=(200.8, 208.0, 214.0)))
    assert result["quenches"] == 2
    assert result["passed"] == 0


def test_not_rearmed_fails_the_case():
    result = rearm_sweep_post.figures(bench(armed_end=False))
    assert result["rearmed"] == 0
    assert result["passed"] == 0


def test_one_trigger_fails():
    waves = bench()
    waves["trig"][waves["time"] > 205 * NS] = 0.0
    with pytest.raises(MeasureError):
        rearm_sweep_post.figures(waves)
