"""Tests of the sleep bench figures"""

import numpy as np
import pytest

import sleep_post
from measure import MeasureError

NS = 1e-9

FOUND = [
    ("xdut.xrecharge.xswitch", "sg13_hv_pmos", ["xdut.xrecharge.rm", "xdut.rg", "vrec", "vrec"]),
    ("xdut.xrecharge.xcascode", "sg13_hv_pmos", ["cat", "xdut.vmid", "xdut.xrecharge.rm", "xdut.xrecharge.rm"]),
    ("xdut.xcontrol.xlogic", "sg13_hv_nmos", ["xdut.node", "vdd33", "0", "0"]),
    ("xdut.xcomparator.xq", "npn13g2", ["vdd33", "xdut.node", "0", "0"]),
]


def bench(rm_sleep=2.0, release=150.0, rch=(220.0, 223.0), node_sleep=3.0, node_wake=3.0, end=350.0):
    time = np.arange(0, end, 0.01) * NS
    awake = time > release * NS
    recharged = time > rch[1] * NS
    return {
        "time": time,
        "vdd12": np.full_like(time, 1.2),
        "vdd33": np.full_like(time, 3.3),
        "vrec": np.full_like(time, 5.0),
        "pd": np.where(awake, 0.0, 1.2),
        "xdut.rch": np.where((time > rch[0] * NS) & (time < rch[1] * NS), 3.3, 0.0),
        "xdut.rg": np.where((time > rch[0] * NS) & (time < rch[1] * NS), 1.7, 5.0),
        "xdut.vmid": np.full_like(time, 1.7),
        "xdut.xrecharge.rm": np.where(recharged, 5.0, rm_sleep),
        "cat": np.where(recharged, 5.0, 0.0),
        "xdut.node": np.where(awake, node_wake, node_sleep),
    }


def test_known_answers():
    print("sleep figures of a known run")
    result = sleep_post.figures(bench(), FOUND)
    # switch VDS in sleep: 5.0 - 2.0
    assert result["hv_sleep_v"] == pytest.approx(3.3)
    assert result["stack_hv_max_v"] == pytest.approx(3.3)
    assert result["rm_sleep_v"] == pytest.approx(2.0)
    assert result["first_recharge_ns"] == pytest.approx(70.0, abs=0.02)
    # RM at 0.5 V: the switch carries 4.5 V
    result = sleep_post.figures(bench(rm_sleep=0.5), FOUND)
    assert result["hv_sleep_v"] == pytest.approx(4.5)
    assert result["hv_release_v"] == pytest.approx(4.5)
    assert result["stack_hv_max_v"] == pytest.approx(4.5)


def test_windows_keep_apart():
    print("a larger voltage in sleep, then after the release")
    # logic node at 3.9 V in sleep, 3.7 V awake: VDS of the NMOS
    result = sleep_post.figures(bench(node_sleep=3.9, node_wake=3.7), FOUND)
    assert result["hv_sleep_v"] == pytest.approx(3.9)
    assert result["hv_release_v"] == pytest.approx(3.7)
    result = sleep_post.figures(bench(node_sleep=3.7, node_wake=3.9), FOUND)
    assert result["hv_sleep_v"] == pytest.approx(3.7)
    assert result["hv_release_v"] == pytest.approx(3.9)
    # the stack figure leaves the logic out
    assert result["stack_hv_max_v"] == pytest.approx(3.3)


def test_sleep_ends_as_pd_starts_to_fall():
    print("a logic edge while PD falls belongs to the release")
    waves = bench()
    time = waves["time"]
    waves["pd"] = np.interp(time, [0, 149.5 * NS, 150.5 * NS, 350 * NS], [1.2, 1.2, 0.0, 0.0])
    waves["xdut.node"][(time > 149.8 * NS) & (time < 149.9 * NS)] = 3.8
    result = sleep_post.figures(waves, FOUND)
    assert result["hv_sleep_v"] == pytest.approx(3.3)
    assert result["hv_release_v"] == pytest.approx(3.8)


def test_release_window_ends_after_the_first_recharge():
    print("a stress after the first recharge is not counted")
    waves = bench()
    late = waves["time"] > 300 * NS
    waves["xdut.node"][late] = 4.2
    result = sleep_post.figures(waves, FOUND)
    assert result["hv_release_v"] == pytest.approx(3.3)


def test_drifting_rm_fails():
    print("RM still moving in sleep")
    waves = bench()
    asleep = waves["time"] < 150 * NS
    waves["xdut.xrecharge.rm"][asleep] = np.linspace(2.0, 1.999, int(asleep.sum()))
    with pytest.raises(MeasureError, match="settled"):
        sleep_post.figures(waves, FOUND)


def test_bad_runs_fail():
    print("runs that must not give figures")
    waves = bench()
    waves["pd"][:] = 0.0
    with pytest.raises(MeasureError):
        sleep_post.figures(waves, FOUND)
    waves = bench()
    waves["xdut.rch"][:] = 0.0
    with pytest.raises(MeasureError):
        sleep_post.figures(waves, FOUND)
    with pytest.raises(MeasureError):
        sleep_post.figures(bench(rch=(340.0, 348.0)), FOUND)
    with pytest.raises(MeasureError, match="too short"):
        sleep_post.figures(bench(release=80.0, rch=(150.0, 153.0)), FOUND)
    waves = bench()
    del waves["xdut.xrecharge.rm"]
    with pytest.raises(MeasureError):
        sleep_post.figures(waves, FOUND)
    with pytest.raises(MeasureError):
        sleep_post.figures(bench(), [device for device in FOUND if ".xrecharge." not in device[0]])
