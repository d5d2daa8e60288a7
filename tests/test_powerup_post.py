"""Tests of the power-up bench figures"""

import numpy as np
import pytest

import powerup_post
from measure import MeasureError


def test_known_answers_and_missing_devices():
    time = np.linspace(0, 1e-6, 101)
    waves = {
        "time": time,
        "d": 4.0 * time / 1e-6,
        "g": np.zeros_like(time),
        "c": np.full_like(time, 1.7),
        "e": np.full_like(time, 0.5),
        "b": np.zeros_like(time),
    }
    found = [("xm", "sg13_hv_pmos", ["d", "g", "0", "0"]), ("xq", "npn13g2", ["c", "b", "e", "0"])]
    result = powerup_post.figures(waves, found)
    assert result["hv_max_v"] == pytest.approx(4.0)
    assert result["vce_max_v"] == pytest.approx(1.2)
    assert result["junction_max_v"] == pytest.approx(1.7)
    assert result["veb_max_v"] == pytest.approx(0.5)
    assert result["vcb_max_v"] == pytest.approx(1.7)
    assert result["gate_bulk_max_v"] == 0.0
    with pytest.raises(MeasureError):
        powerup_post.figures(waves, found[:1])
