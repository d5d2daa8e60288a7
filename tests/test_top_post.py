"""Tests of the top bench figures"""

import numpy as np
import pytest

import top_post
from conftest import write_raw
from measure import MeasureError


def bench(count, rail=1.2, middle=None, ref_tau=10e-9):
    """Two TEST pulses from 400 ns, REF settling from 0 V with ref_tau."""
    time = np.linspace(0, 500e-9, 5001)
    waves = {"time": time, "vdd12": np.full_like(time, rail)}
    waves["xdut.ref"] = 1.6 * (1 - np.exp(-time / ref_tau))
    for bit in range(8):
        level = rail if (count >> bit) & 1 else 0.0
        waves[f"count{bit}"] = np.full_like(time, level)
    if middle is not None:
        waves[f"count{middle}"][-1] = rail / 2
    waves["done"] = np.full_like(time, rail)
    waves["pass"] = np.full_like(time, rail if count == 8 else 0.0)
    late = time - 400e-9
    waves["test"] = np.where(((late % 40e-9) < 10e-9) & (late > 0), rail, 0.0) * (late < 60e-9)
    waves["pulse"] = np.where(((late % 40e-9) > 20e-9) & (late > 0), rail, 0.0) * (late < 60e-9)
    return waves


def test_count_bits_in_order():
    assert top_post.figures(bench(8))["counted"] == 8
    assert top_post.figures(bench(1))["counted"] == 1
    assert top_post.figures(bench(130))["counted"] == 130


def test_edges_counted():
    result = top_post.figures(bench(8))
    assert result["injections"] == 2
    assert result["pulses"] == 1
    assert result["passed"] == 1


def test_unsettled_ref_fails():
    print("REF still moving at the first injection")
    with pytest.raises(MeasureError, match="REF moves"):
        top_post.figures(bench(8, ref_tau=100e-9))


def test_undecided_bit_fails():
    with pytest.raises(MeasureError):
        top_post.figures(bench(8, middle=3))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        top_post.stress.read_raw(tmp_path / "top.raw")
    write_raw(tmp_path / "top.raw", {"time": np.linspace(0, 1e-9, 3), "vdd12": np.ones(3)})
    with pytest.raises(KeyError):
        top_post.figures(top_post.stress.read_raw(tmp_path / "top.raw"))


def test_injection_stress_starts_before_the_first_injection():
    import test_stress

    print("a 6 V spike on CAT before the first injection is left out, one after it counts", flush=True)
    data = bench(8)
    time = data["time"]
    flat = np.ones_like(time)
    data.update({name: value[0] * flat for name, value in test_stress.waves().items() if name != "time"})
    data["cat"] = np.where(np.abs(time - 100e-9) < 1e-9, 6.0, 1.0)
    early = top_post.injection_stress(data, test_stress.found())
    assert early["hv_max_v"] == pytest.approx(3.3)
    data["cat"] = np.where(np.abs(time - 450e-9) < 1e-9, 6.0, 1.0)
    late = top_post.injection_stress(data, test_stress.found())
    assert late["hv_max_v"] == pytest.approx(5.0)


def test_injection_stress_needs_an_injection():
    import test_stress

    data = bench(8)
    data["test"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="no TEST"):
        top_post.injection_stress(data, test_stress.found())
