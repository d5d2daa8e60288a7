"""Tests of the quench bench figures"""

import numpy as np
import pytest

import quench_post
from measure import MeasureError

NS = 1e-9


def pieces(time, points):
    """A piecewise-linear waveform from (ns, volts) breakpoints."""
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * NS, ys)


def bench(deads=(10.0, 11.0, 10.0), late=True, currents=(1e-3, 2e-3, 0.0)):
    time = np.arange(0, 80, 0.001) * NS
    starts = [10.0, 35.0, 60.0]
    trig, cat, qg, arm, rch, build = [(0, 0)], [(0, 5.0)], [(0, 0)], [(0, 3.3)], [(0, 0)], [(0, 0)]
    for start, dead in zip(starts, deads):
        trig += [(start, 0), (start + 0.02, 1), (start + 0.07, 1), (start + 0.09, 0)]
        cat += [(start + 0.5, 5.0), (start + 1.5, 0.0), (start + 7.0, 0.0), (start + 8.0, 5.0)]
        qg += [(start + 0.99, 0), (start + 1.01, 3.3), (start + 5.99, 3.3), (start + 6.01, 0)]
        arm += [(start + 0.99, 3.3), (start + 1.01, 0), (start + dead - 0.01, 0), (start + dead + 0.01, 3.3)]
        rch += [(start + 6.49, 0), (start + 6.51, 3.3), (start + 8.49, 3.3), (start + 8.51, 0)]
        build += [(start, 0), (start + 0.2, 1), (start + 1.5, 1), (start + 1.6, 0)]
    if late:
        hit = starts[-1] + 7.3
        trig += [(hit, 0), (hit + 0.02, 1), (hit + 0.07, 1), (hit + 0.09, 0)]
        qg += [(hit + 2.0, 0), (hit + 2.02, 3.3), (hit + 6.0, 3.3), (hit + 6.02, 0)]
    waves = {
        "time": time,
        "trig": pieces(time, trig),
        "cat": pieces(time, cat),
        "vdd33": np.full_like(time, 3.3),
        "xdut.qg": pieces(time, qg),
        "xdut.arm": pieces(time, arm),
        "xdut.rch": pieces(time, rch),
        "xspad.build": pieces(time, build),
        "col": np.full_like(time, 1.2),
        "emi": np.full_like(time, 0.1),
        "top": np.full_like(time, 3.0),
    }
    for source, node, volts, amps in zip(quench_post.SOURCES, quench_post.SOURCE_NODES, (5.0, 3.3, 1.2), currents):
        waves[node] = np.full_like(time, volts)
        waves[f"i(v.{source})"] = np.full_like(time, -amps)
    return waves


FOUND = [("xq", "npn13g2", ["col", "b", "emi", "0"]), ("xm", "sg13_hv_nmos", ["top", "g", "0", "0"])]


def test_known_answers():
    waves = bench()
    waves["b"] = np.zeros_like(waves["time"])
    waves["g"] = np.zeros_like(waves["time"])
    result = quench_post.figures(waves, FOUND)
    assert result["reaction_ns"] == pytest.approx(0.48, abs=0.005)
    assert result["fall_ns"] == pytest.approx(0.8, abs=0.005)
    assert result["dead_ns"] == pytest.approx(10.99, abs=0.005)
    assert result["power_mw"] == pytest.approx(11.6, rel=1e-3)
    assert result["vce_max_v"] == pytest.approx(1.1)
    assert result["hv_max_v"] == pytest.approx(3.0)
    assert result["late_quenches"] == 1
    # 5 V over 1 kOhm while the CAT ramp falls: 5 mA for 0.5 ns plus the ramp's half
    assert result["charge_pc"] > 2.0 and result["charge_pc"] < 5.0


def test_worst_dead_time_in_either_order():
    # the third avalanche is cut short by the late hit, so its dead time is not taken
    for deads, worst in (((10.0, 11.0, 14.0), 10.99), ((11.5, 10.0, 14.0), 11.49)):
        waves = bench(deads=deads)
        waves["b"] = waves["g"] = np.zeros_like(waves["time"])
        assert quench_post.figures(waves, FOUND)["dead_ns"] == pytest.approx(worst, abs=0.005)


def test_missing_late_hit_or_node_fails():
    waves = bench(late=False)
    waves["b"] = waves["g"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        quench_post.figures(waves, FOUND)
    waves = bench()
    waves["b"] = waves["g"] = np.zeros_like(waves["time"])
    del waves["xdut.arm"]
    with pytest.raises(KeyError):
        quench_post.figures(waves, FOUND)


def test_power_sign():
    waves = bench(currents=(2e-3, 0.0, 0.0))
    waves["b"] = waves["g"] = np.zeros_like(waves["time"])
    assert quench_post.figures(waves, FOUND)["power_mw"] == pytest.approx(10.0, rel=1e-3)
