"""Tests of the quench bench figures"""

import numpy as np
import pytest

import quench_post
from measure import MeasureError

NS = 1e-9
STARTS = (400.0, 425.0, 450.0)


def pieces(time, points):
    """A piecewise-linear waveform from (ns, volts) breakpoints."""
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * NS, ys)


def bench(deads=(10.0, 11.0, 10.0), late=True, currents=(1e-3, 2e-3, 0.0), requench=False,
          recharged=(5.0, 5.0, 5.0), ref_tau=20.0, cascode=(3.1, 3.4, 3.2), vmid=(1.80, 1.83, 1.831)):
    """Three avalanches 25 ns apart after a rest at 4.99 V, the last one hit again in its recharge."""
    time = np.arange(0, 480, 0.002) * NS
    threshold = (4.99 - 0.1) / 3
    trig, cat, qg, arm, rch, build = [(0, 0)], [(0, 0), (90, 0), (100, 4.99)], [(0, 0)], [(0, 0), (99, 0), (100, 3.3)], [(0, 0)], [(0, 0)]
    detb = [(0, 3.3)]
    bump, middle = [(0, 0)], [(0, vmid[0])]
    for index, (start, dead, level) in enumerate(zip(STARTS, deads, recharged)):
        rest = 4.99 if index == 0 else recharged[index - 1]
        trig += [(start, 0), (start + 0.02, 1), (start + 0.07, 1), (start + 0.09, 0)]
        cat += [(start + 0.5, rest), (start + 1.5, 0.0), (start + 7.0, 0.0), (start + 8.0, level)]
        qg += [(start + 0.99, 0), (start + 1.01, 3.3), (start + 5.99, 3.3), (start + 6.01, 0)]
        if requench and index == 1:
            qg += [(start + 6.49, 0), (start + 6.51, 3.3), (start + 6.99, 3.3), (start + 7.01, 0)]
        arm += [(start + 0.99, 3.3), (start + 1.01, 0), (start + dead - 0.01, 0), (start + dead + 0.01, 3.3)]
        rch += [(start + 6.49, 0), (start + 6.51, 3.3), (start + 8.49, 3.3), (start + 8.51, 0)]
        detb += [(start + 0.79, 3.3), (start + 0.81, 0), (start + 7.89, 0), (start + 7.91, 3.3)]
        build += [(start, 0), (start + 0.2, 1), (start + 1.5, 1), (start + 1.6, 0)]
        bump += [(start + 6.5, 0), (start + 6.9, cascode[index]), (start + 7.5, 0)]
        # VMID at the RCH rise, then pushed up by a different amount in each recharge
        middle += [(start + 6.0, middle[-1][1]), (start + 6.1, vmid[index]), (start + 7.0, vmid[index]),
                   (start + 7.1, vmid[index] + 0.02 * (index + 1))]
    if late:
        hit = STARTS[-1] + 7.3
        trig += [(hit, 0), (hit + 0.02, 1), (hit + 0.07, 1), (hit + 0.09, 0)]
        qg += [(hit + 2.0, 0), (hit + 2.02, 3.3), (hit + 6.0, 3.3), (hit + 6.02, 0)]
        arm += [(hit + 2.0, 3.3), (hit + 2.02, 0), (hit + 12.0, 0), (hit + 12.02, 3.3)]
    ramp = np.clip(time / (20 * NS), 0, 1)
    settle = np.where(time > 20 * NS, 1 - np.exp(-(time - 20 * NS) / (ref_tau * NS)), 0.0)
    waves = {
        "time": time,
        "trig": pieces(time, trig),
        "cat": pieces(time, cat),
        "vrec": 5.0 * ramp,
        "vdd33": 3.3 * ramp,
        "xdut.qg": pieces(time, qg),
        "xdut.arm": pieces(time, arm),
        "xdut.rch": pieces(time, rch),
        "xdut.detb": pieces(time, detb),
        "xdut.ref": threshold * settle,
        "xspad.build": pieces(time, build),
        "col": np.full_like(time, 1.2),
        "emi": np.full_like(time, 0.1),
        "top": np.full_like(time, 3.0),
        "b": np.zeros_like(time),
        "g": np.zeros_like(time),
    }
    waves["xdut.sense"] = waves["cat"] / 3
    waves["xdut.xrecharge.rm"] = waves["cat"] + pieces(time, bump)
    waves["xdut.vmid"] = pieces(time, middle)
    for source, node, volts, amps in zip(quench_post.SOURCES, quench_post.SOURCE_NODES, (5.0, 3.3, 1.2), currents):
        waves[node] = np.full_like(time, volts)
        waves[f"i(v.{source})"] = np.full_like(time, -amps)
    return waves


FOUND = [("xq", "npn13g2", ["col", "b", "emi", "0"]), ("xm", "sg13_hv_nmos", ["top", "g", "0", "0"])]


def test_known_answers():
    print("quench figures of a known train")
    result = quench_post.figures(bench(), FOUND)
    assert result["reaction_ns"] == pytest.approx(0.48, abs=0.005)
    assert result["fall_ns"] == pytest.approx(0.8, abs=0.005)
    assert result["dead_ns"] == pytest.approx(10.99, abs=0.005)
    assert result["power_mw"] == pytest.approx(11.6, rel=1e-3)
    assert result["vce_max_v"] == pytest.approx(1.1)
    assert result["hv_max_v"] == pytest.approx(3.0)
    assert set(result) >= {"junction_max_v", "gate_bulk_max_v", "veb_max_v", "vcb_max_v"}
    assert result["late_quenches"] == 1
    assert result["late_rearmed"] == 1
    assert result["qg_sets_most"] == 1 and result["qg_sets_least"] == 1
    assert result["rest_drop_mv"] == pytest.approx(10.0, abs=0.1)
    assert result["cascode_vds_max_v"] == pytest.approx(3.4, abs=0.005)
    assert result["vmid_climb_mv"] == pytest.approx(31.0, abs=0.05)
    assert result["vmid_step_mv"] == pytest.approx(1.0, abs=0.05)
    # 5 V over 1 kOhm while the CAT ramp falls: 5 mA for 0.5 ns plus the ramp's half
    assert result["charge_pc"] > 2.0 and result["charge_pc"] < 5.0


def test_threshold_distance_at_rest_and_while_counting():
    print("threshold distance after a rest and after a recharge above the rest level")
    result = quench_post.figures(bench(recharged=(5.02, 5.05, 5.0)), FOUND)
    assert result["distance_rest_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["distance_count_low_mv"] == pytest.approx(130.0, abs=0.5)
    assert result["distance_count_high_mv"] == pytest.approx(160.0, abs=0.5)
    result = quench_post.figures(bench(recharged=(5.05, 5.02, 5.0)), FOUND)
    assert result["distance_count_low_mv"] == pytest.approx(130.0, abs=0.5)
    assert result["distance_count_high_mv"] == pytest.approx(160.0, abs=0.5)


def test_ready_time():
    print("power-up to ready with REF settling at 20 ns")
    result = quench_post.figures(bench(), FOUND)
    # REF within 1 mV of 1.63 V at 20 + 20 ln(1630) ns, rails at 90% at 18 ns
    assert result["ref_settle_ns"] == pytest.approx(20 + 20 * np.log(1630) - 18, abs=0.2)
    assert result["ready_ns"] == pytest.approx(result["ref_settle_ns"], abs=0.01)


def test_unsettled_ref_fails():
    print("REF still moving at the first avalanche must fail")
    with pytest.raises(MeasureError, match="REF moves"):
        quench_post.figures(bench(ref_tau=150.0), FOUND)


def test_worst_dead_time_in_either_order():
    print("worst dead time, both orders")
    # the third avalanche is cut short by the late hit, so its dead time is not taken
    for deads, worst in (((10.0, 11.0, 14.0), 10.99), ((11.5, 10.0, 14.0), 11.49)):
        assert quench_post.figures(bench(deads=deads), FOUND)["dead_ns"] == pytest.approx(worst, abs=0.005)


def test_arm_rise_with_detb_low_is_no_rearm():
    print("ARM rising at a time-out with DETB still low")
    # ARM rises at 7 ns, DETB at 7.9 ns and RCH falls at 8.5 ns: re-armed at 8.5 ns
    result = quench_post.figures(bench(deads=(7.0, 7.0, 7.0)), FOUND)
    assert result["dead_ns"] == pytest.approx(8.49, abs=0.005)


def test_requench_counts_two_sets():
    print("a second QG set inside one avalanche")
    result = quench_post.figures(bench(requench=True), FOUND)
    assert result["qg_sets_most"] == 2
    assert result["qg_sets_least"] == 1


def test_missing_late_hit_or_node_fails():
    print("missing late hit and missing node")
    with pytest.raises(MeasureError):
        quench_post.figures(bench(late=False), FOUND)
    waves = bench()
    del waves["xdut.detb"]
    with pytest.raises(KeyError):
        quench_post.figures(waves, FOUND)


def test_power_sign():
    print("power from VREC alone")
    assert quench_post.figures(bench(currents=(2e-3, 0.0, 0.0)), FOUND)["power_mw"] == pytest.approx(10.0, rel=1e-3)


def test_cascode_vds_worst_in_either_order_and_sign():
    print("largest cascode VDS, both orders, and CAT above RM")
    for peaks, worst in (((3.1, 3.7, 3.2), 3.7), ((3.7, 3.1, 3.2), 3.7), ((3.1, 3.2, 3.7), 3.7)):
        assert quench_post.figures(bench(cascode=peaks), FOUND)["cascode_vds_max_v"] == pytest.approx(worst, abs=0.005)
    assert quench_post.figures(bench(cascode=(3.1, -3.8, 3.2)), FOUND)["cascode_vds_max_v"] == pytest.approx(3.8, abs=0.005)


def test_vmid_not_settled_fails():
    print("VMID still climbing or falling at the last recharge")
    result = quench_post.figures(bench(vmid=(1.80, 1.85, 1.8515)), FOUND)
    assert result["vmid_step_mv"] == pytest.approx(1.5, abs=0.05)
    assert result["vmid_climb_mv"] == pytest.approx(51.5, abs=0.05)
    for levels in ((1.80, 1.85, 1.855), (1.80, 1.85, 1.845)):
        with pytest.raises(MeasureError, match="VMID still moves"):
            quench_post.figures(bench(vmid=levels), FOUND)


def test_missing_cascode_or_vmid_node_fails():
    print("raw file without the cascode source or VMID")
    for name in ("xdut.xrecharge.rm", "xdut.vmid"):
        waves = bench()
        del waves[name]
        with pytest.raises(MeasureError, match=name):
            quench_post.figures(waves, FOUND)
