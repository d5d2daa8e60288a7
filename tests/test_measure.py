"""Tests of the waveform measurements"""

import numpy as np
import pytest

import measure
from conftest import write_table
from measure import MeasureError


def ramp():
    time = np.linspace(0, 10e-9, 1001)
    return time, time / 10e-9 * 5.0


def test_crossing_of_a_ramp():
    time, volts = ramp()
    assert measure.crossing(time, volts, 2.5, "rise") == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, 2.5, "fall")


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 4e-9, 401)
    volts = np.where(time < 1e-9, 0.0, np.where(time < 3e-9, 1.0, 0.0))
    rise = measure.crossing(time, volts, 0.5, "rise")
    fall = measure.crossing(time, volts, 0.5, "fall")
    assert rise == pytest.approx(1e-9, abs=1e-11)
    assert fall == pytest.approx(3e-9, abs=1e-11)


def test_crossing_window():
    time = np.linspace(0, 4e-9, 401)
    volts = np.sin(2 * np.pi * time / 1e-9)
    assert measure.crossing(time, volts, 0.0, "rise", after=1.2e-9) == pytest.approx(2e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, 0.0, "rise", after=3.5e-9)


def test_average_of_a_ramp():
    time, volts = ramp()
    assert measure.average(time, volts, 0, 10e-9) == pytest.approx(2.5, rel=1e-6)
    assert measure.average(time, volts, 5e-9, 10e-9) == pytest.approx(3.75, rel=1e-6)


def test_extremes_and_worst_both_orders():
    time, volts = ramp()
    assert measure.maximum(time, volts, stop=4e-9) == pytest.approx(2.0)
    assert measure.minimum(time, volts, start=4e-9) == pytest.approx(2.0)
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0], largest=False) == 1.0
    assert measure.worst([3.0, 1.0], largest=False) == 1.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


def test_load_round_trip(tmp_path):
    time, volts = ramp()
    write_table(tmp_path / "w.txt", {"time": time, "v(a)": volts})
    waves = measure.load(tmp_path / "w.txt")
    assert np.allclose(waves["v(a)"], volts)


def test_load_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time v(a)\n0 1\n1e-9 nope\n")
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "short.txt")
    (tmp_path / "head.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "head.txt")


def test_emit_refuses_nan(capsys):
    measure.emit("x_ns", 1.5)
    assert capsys.readouterr().out == "x_ns = 1.5\n"
    with pytest.raises(MeasureError):
        measure.emit("x_ns", float("nan"))
