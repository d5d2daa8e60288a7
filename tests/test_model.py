"""Model tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from model import deadtime, spice, threshold  # noqa: E402

LADDER = """
.subckt divider CAT VSS SENSE TOP REF
XR1 CAT MID VSS rhigh w=2u l=50u m=1 b=0
XR2 MID SENSE VSS rhigh w=2u l=50u m=1 b=0
XR3 SENSE VSS VSS rhigh w=2u l=50u m=1 b=0
XR4 TOP REF VSS rhigh w=4u l=100u m=1 b=0
XR5 REF VSS VSS rhigh w=4u l=300u m=1 b=0
.ends
"""


# crossing of the threshold by the avalanche
def test_crossing_without_build_up_is_charge_over_current():
    # 1 pF, 5 V through 1 kOhm: 5 mA, so 100 mV takes 20 ps
    time = deadtime.crossing_s(5.0, 0.1, 1.0, build_s=1e-16)
    assert time == pytest.approx(20e-12, rel=1e-3)


def test_crossing_grows_with_capacitance_and_build_up():
    fast = deadtime.crossing_s(5.0, 0.1, 1.0, build_s=1e-16)
    assert deadtime.crossing_s(5.0, 0.1, 2.0, build_s=1e-16) == pytest.approx(2 * fast, rel=1e-3)
    assert deadtime.crossing_s(5.0, 0.1, 1.0) > fast


def test_crossing_rejects_a_threshold_above_rest():
    with pytest.raises(deadtime.StageError):
        deadtime.crossing_s(5.0, -0.1, 1.0)
    with pytest.raises(deadtime.StageError):
        deadtime.crossing_s(0.05, 0.1, 1.0)


# ramps and recharge
def test_ramp_with_constant_current_and_capacitance():
    # 100 fF over 2 V at 50 uA: 4 ns
    volts = np.linspace(3.0, 1.0, 21)
    time = deadtime.ramp_s(volts, np.full(21, 50e-6), np.full(21, 100e-15))
    assert time == pytest.approx(4e-9, rel=1e-9)


def test_ramp_follows_current_and_capacitance_along_the_ramp():
    volts = np.array([3.0, 2.0, 1.0])
    slow_end = deadtime.ramp_s(volts, [50e-6, 50e-6, 25e-6], [1e-13] * 3)
    slow_start = deadtime.ramp_s(volts, [25e-6, 50e-6, 50e-6], [1e-13] * 3)
    assert slow_end == pytest.approx(slow_start)
    assert slow_end > deadtime.ramp_s(volts, [50e-6] * 3, [1e-13] * 3)
    assert deadtime.ramp_s(volts, [50e-6] * 3, [2e-13] * 3) == pytest.approx(8e-9)


def test_ramp_rejects_bad_lists():
    with pytest.raises(deadtime.StageError):
        deadtime.ramp_s([3.0], [1e-6], [1e-13])
    with pytest.raises(deadtime.StageError):
        deadtime.ramp_s([3.0, 2.0], [1e-6, 0.0], [1e-13, 1e-13])
    with pytest.raises(deadtime.StageError):
        deadtime.ramp_s([3.0, 2.0], [1e-6], [1e-13, 1e-13])


def test_recharge_is_gate_plus_charge_over_current():
    # 2 pF to 5 V at 10 mA: 1 ns, plus 0.3 ns of gate
    assert deadtime.recharge_s(0.3e-9, 2.0, 0.0, 5.0, 10e-3) == pytest.approx(1.3e-9)
    with pytest.raises(deadtime.StageError):
        deadtime.recharge_s(0.3e-9, 2.0, 5.0, 0.0, 10e-3)


# stage sum
def stages(**changed):
    values = {name: (index + 1) * 1e-10 for index, name in enumerate(deadtime.STAGES)}
    values.update(changed)
    return values


def test_stages_add():
    assert deadtime.total_s(stages()) == pytest.approx(sum(range(1, 9)) * 1e-10)
    longer = deadtime.total_s(stages(holdoff=5e-9))
    assert longer - deadtime.total_s(stages()) == pytest.approx(5e-9 - 4e-10)


def test_unequal_stages_in_both_orders_give_one_sum():
    forward = stages(crossing=1e-9, recharge=3e-9)
    backward = stages(crossing=3e-9, recharge=1e-9)
    assert deadtime.total_s(forward) == pytest.approx(deadtime.total_s(backward))


def test_missing_or_bad_stage_fails():
    values = stages()
    del values["release"]
    with pytest.raises(deadtime.StageError):
        deadtime.total_s(values)
    with pytest.raises(deadtime.StageError):
        deadtime.total_s(stages(holdoff=-1e-9))
    with pytest.raises(deadtime.StageError):
        deadtime.total_s(stages(holdoff=float("nan")))


def test_cycle_split_keeps_the_sum():
    split = deadtime.cycle(stages(), 3e-9)
    assert split["detect"] + split["holdoff"] + split["recharge"] == pytest.approx(deadtime.total_s(stages()) * 1e9)
    assert split["detect"] == pytest.approx(0.6)
    assert split["timeout"] == pytest.approx(3.0)


# threshold
def resistors():
    found = threshold.read_resistors(LADDER, "divider")
    return found, [r.length_um / r.width_um * 1000 for r in found]


def test_ladder_ratio_and_source_resistance():
    found, values = resistors()
    sense = threshold.ladder(found, "cat")
    sense_values = [values[found.index(r)] for r in sense]
    assert [r.name for r in sense] == ["XR1", "XR2", "XR3"]
    # 25k + 25k over 25k: one third, 50k parallel 25k
    assert threshold.ratio(sense, sense_values, "cat", "sense") == pytest.approx(1 / 3)
    assert threshold.thevenin(sense, sense_values, "cat", "sense") == pytest.approx(50e3 * 25e3 / 75e3, rel=1e-6)
    ref = threshold.ladder(found, "top")
    ref_values = [values[found.index(r)] for r in ref]
    assert threshold.ratio(ref, ref_values, "top", "ref") == pytest.approx(0.75)


def test_ratio_sigma_matches_the_closed_form():
    found, values = resistors()
    ref = threshold.ladder(found, "top")
    ref_values = [values[found.index(r)] for r in ref]
    # k (1 - k) times the root sum of both devices' relative sigmas
    expected = 0.75 * 0.25 * math.hypot(0.05 / math.sqrt(400), 0.05 / math.sqrt(1200))
    assert threshold.ratio_sigma(ref, ref_values, "top", "ref") == pytest.approx(expected, rel=1e-2)


def test_npn_sigma_at_room_temperature():
    # 25.9 mV times 10% over 4, times the root of 2
    assert threshold.npn_sigma_v(27) == pytest.approx(0.9145e-3, rel=1e-3)
    assert threshold.npn_sigma_v(85) > threshold.npn_sigma_v(-20)


def test_cathode_threshold_known_answer():
    level = threshold.cathode_threshold(
        vrec=5.0, keeper_drop=0.02, replica_drop=0.02, sense_ratio=1 / 3, ref_ratio=0.32,
        base_sense=1e-6, base_ref=0.0, sense_source=20e3, ref_source=20e3,
        sense_ratio_sigma=0.0, ref_ratio_sigma=0.0, npn_sigma=1e-3)
    # REF 0.32 x 4.98, plus 20 mV of base drop on SENSE, times 3
    assert level.trip_v == pytest.approx((0.32 * 4.98 + 0.02) * 3)
    assert level.distance_mv == pytest.approx((4.98 - level.trip_v) * 1e3)
    assert level.offset_mv == pytest.approx(100 - level.distance_mv)
    assert level.sigma_mv == pytest.approx(3.0)


def test_a_garbled_ladder_fails():
    with pytest.raises(threshold.LadderError):
        threshold.read_resistors(LADDER.replace("w=2u ", ""), "divider")
    with pytest.raises(threshold.LadderError):
        threshold.read_resistors(LADDER, "nodivider")
    found, values = resistors()
    with pytest.raises(threshold.LadderError):
        threshold.ratio(found, values, "cat", "nosuchnode")


# ngspice output and the hold-off tables
def test_parse_reads_each_figure_and_fails_on_a_missing_one():
    text = "ip_pf = 7.65e-01\nother line\nfall_ns = 4.2e-01\n"
    assert spice.parse(text, ["ip_pf", "fall_ns"]) == {"ip_pf": 0.765, "fall_ns": 0.42}
    with pytest.raises(spice.RunError):
        spice.parse(text, ["ip_pf", "rise_ns"])
    with pytest.raises(spice.RunError):
        spice.parse("ip_pf = nan\n", ["ip_pf"])


def write_ramp(folder, trip_from=1.15, points=True):
    volts = np.arange(3.6, -0.001, -0.1)
    trip = np.where(volts < trip_from, 3.3, 0.0)
    table = np.column_stack([volts, volts, volts, np.full_like(volts, 50e-6), volts, trip])
    np.savetxt(folder / "holdoff_ramp.txt", table)
    lines = [f"ramp_point {level:.1f} 100.0" for level in volts] if points else []
    (folder / "holdoff_ramp.log").write_text("\n".join(lines) + "\n")


def test_ramp_table_stops_at_the_trip_and_keeps_the_corner_supply(tmp_path):
    write_ramp(tmp_path)
    volts, currents, capacitances, trip = bench.ramp_table(tmp_path, 3.3)
    assert volts[0] == pytest.approx(3.3)
    assert trip == pytest.approx(1.1)
    # 100 fF over 2.2 V at 50 uA
    assert deadtime.ramp_s(volts, currents, capacitances) == pytest.approx(4.4e-9, rel=1e-6)


def test_ramp_table_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(spice.RunError):
        bench.ramp_table(tmp_path, 3.3)
    write_ramp(tmp_path, trip_from=-1.0)
    with pytest.raises(spice.RunError):
        bench.ramp_table(tmp_path, 3.3)
    write_ramp(tmp_path, points=False)
    with pytest.raises(spice.RunError):
        bench.ramp_table(tmp_path, 3.3)
    (tmp_path / "holdoff_ramp.txt").write_text("3.3 3.3 garbled\n")
    with pytest.raises(spice.RunError):
        bench.ramp_table(tmp_path, 3.3)


def test_the_bench_needs_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREC", raising=False)
    with pytest.raises(spice.RunError):
        bench.corner()


# sequencer bench timing
def record(tmp_path, **changed):
    from model import timing  # noqa: F401
    values = {"corner": {"name": "tt"}, "dead_model_ns": 8.8,
              "cycle_ns": {"detect": 0.7, "holdoff": 4.9, "recharge": 3.2, "timeout": 3.1}}
    values.update(changed)
    path = tmp_path / "model.json"
    path.write_text(__import__("json").dumps(values))
    return path


def test_timing_takes_the_model_figures(tmp_path):
    from model import timing
    values = timing.read(record(tmp_path))
    assert (values["dead"], values["detect"], values["width"]) == (8.8, 0.7, 4.9)
    text = timing.render(values, "run/model.json")
    assert "`define CW_MODEL_DEAD_NS 8.800" in text
    assert "`define CW_MODEL_WIDTH_NS 4.900" in text
    assert "Generated by" in text.splitlines()[1]


def test_timing_fails_on_a_garbled_or_disordered_record(tmp_path):
    from model import timing
    with pytest.raises(timing.TimingError):
        timing.read(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(timing.TimingError):
        timing.read(tmp_path / "garbled.json")
    with pytest.raises(timing.TimingError):
        timing.read(record(tmp_path, cycle_ns={"detect": 5.0, "holdoff": 4.9, "recharge": 1, "timeout": 3}))
    with pytest.raises(timing.TimingError):
        timing.read(record(tmp_path, dead_model_ns=2.0))
