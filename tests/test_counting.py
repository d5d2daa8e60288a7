"""Counting model tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flux"))
import flux_post  # noqa: E402
from model import counting  # noqa: E402
from model.counting import Cycle, CycleError  # noqa: E402

NS = 1e-9
CYCLE = Cycle(detect=0.9 * NS, holdoff=4.6 * NS, recharge=2.9 * NS, timeout=3.0 * NS)


# dead-time laws

def test_laws_at_one_dead_time():
    dead = 8.4 * NS
    rate = 1 / dead
    assert counting.active(rate, dead) == pytest.approx(rate / 2, rel=1e-12)
    assert counting.passive(rate, dead) == pytest.approx(rate / math.e, rel=1e-12)


def test_active_saturates_at_one_over_dead():
    dead = 8.4 * NS
    rates = np.array([1e9, 1e10, 1e12])
    counted = counting.active(rates, dead)
    assert np.all(np.diff(counted) > 0)
    assert counted[-1] == pytest.approx(1 / dead, rel=1e-3)
    assert np.all(counted < 1 / dead)


def test_passive_peaks_at_one_over_dead():
    dead = 8.4 * NS
    rates = np.geomspace(1e6, 1e10, 20001)
    peak = rates[np.argmax(counting.passive(rates, dead))]
    assert peak == pytest.approx(1 / dead, rel=1e-3)


def test_laws_are_vectorised():
    rates = np.array([1e6, 1e7, 1e8])
    assert counting.active(rates, 10 * NS).shape == (3,)
    assert counting.passive(rates, 10 * NS).shape == (3,)


# cycle and its file

def test_dead_is_detect_holdoff_recharge():
    assert CYCLE.dead == pytest.approx(8.4 * NS)


def test_cycle_file_of_the_cases_reads_in_seconds():
    cycle = Cycle.from_json(ROOT / "tests" / "cases" / "cycle_tt.json")
    assert cycle.detect == pytest.approx(0.9 * NS)
    assert cycle.holdoff == pytest.approx(4.6 * NS)
    assert cycle.recharge == pytest.approx(2.9 * NS)
    assert cycle.timeout == pytest.approx(3.0 * NS)


def test_cycle_file_ignores_other_keys(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "tt", "dead_ns": 8.4,
                                "cycle_ns": {"detect": 1.0, "holdoff": 5.0, "recharge": 2.0, "timeout": 3.0}}))
    assert Cycle.from_json(path).dead == pytest.approx(8.0 * NS)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[1, 2]",
    '{"dead_ns": 8.4}',
    '{"cycle_ns": {"detect": 0.9, "holdoff": 4.6, "recharge": 2.9}}',
    '{"cycle_ns": {"detect": 0.9, "holdoff": "4.6", "recharge": 2.9, "timeout": 3.0}}',
    '{"cycle_ns": {"detect": 0.9, "holdoff": -4.6, "recharge": 2.9, "timeout": 3.0}}',
    '{"cycle_ns": {"detect": NaN, "holdoff": 4.6, "recharge": 2.9, "timeout": 3.0}}',
    '{"cycle_ns": [0.9, 4.6, 2.9, 3.0]}',
])
def test_garbled_cycle_file_raises(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(CycleError):
        Cycle.from_json(path)


def test_missing_cycle_file_raises(tmp_path):
    with pytest.raises(CycleError):
        Cycle.from_json(tmp_path / "absent.json")


def test_cli_fails_on_a_missing_file(tmp_path, capsys):
    assert counting.main(["--cycle", str(tmp_path / "absent.json")]) != 0


# event simulation on hand-made arrivals

def test_far_apart_arrivals_count_once_each():
    arrivals = np.array([0, 20, 45, 100]) * NS
    outcome = counting.simulate(arrivals, CYCLE)
    assert outcome.counts == 4
    assert outcome.avalanches == 4
    assert outcome.times == pytest.approx((arrivals + CYCLE.detect))


def test_arrival_in_the_blind_time_counts_nothing():
    # 3 ns after the first: QG is set and the recharge has not started
    outcome = counting.simulate(np.array([10, 13]) * NS, CYCLE)
    assert outcome.counts == 1
    assert outcome.avalanches == 1
    assert outcome.times == pytest.approx([10.9 * NS])


def test_arrival_in_the_recharge_counts_at_the_time_out():
    # recharge from 15.5 to 18.4 ns, time-out at 18.5 ns
    outcome = counting.simulate(np.array([10, 16]) * NS, CYCLE)
    assert outcome.counts == 2
    assert outcome.avalanches == 2
    assert outcome.times == pytest.approx([10.9 * NS, 18.5 * NS])


def test_recharge_hit_restarts_the_hold_off():
    # second hit in the next recharge (23.1 to 26.0 ns), one blind arrival, one once re-armed at 33.6 ns
    outcome = counting.simulate(np.array([10, 16, 24, 27, 34]) * NS, CYCLE)
    assert outcome.times == pytest.approx(np.array([10.9, 18.5, 26.1, 34.9]) * NS)
    assert outcome.counts == 4
    assert outcome.avalanches == 4


def test_arrival_just_after_re_arm_is_a_fresh_detection():
    # re-armed at 18.4 ns, time-out would be at 18.5 ns
    outcome = counting.simulate(np.array([10, 18.45]) * NS, CYCLE)
    assert outcome.times == pytest.approx([10.9 * NS, 19.35 * NS])


@pytest.mark.parametrize("gaps_ns, expected", [
    ((3.0, 12.0), 2),
    ((12.0, 3.0), 2),
    ((6.0, 20.0), 3),
    ((20.0, 6.0), 3),
])
def test_unequal_gaps_in_both_orders(gaps_ns, expected):
    arrivals = np.cumsum([5.0, *gaps_ns]) * NS
    assert counting.simulate(arrivals, CYCLE).counts == expected


def test_unequal_gaps_give_their_own_count_times():
    early = counting.simulate(np.cumsum([5.0, 3.0, 12.0]) * NS, CYCLE).times
    late = counting.simulate(np.cumsum([5.0, 12.0, 3.0]) * NS, CYCLE).times
    assert early == pytest.approx([5.9 * NS, 20.9 * NS])
    assert late == pytest.approx([5.9 * NS, 17.9 * NS])


def test_event_sim_is_deterministic():
    arrivals = counting.poisson_arrivals(2e8, 1e-5, seed=7)
    first = counting.simulate(arrivals, CYCLE)
    second = counting.simulate(arrivals.copy(), CYCLE)
    assert first.counts == second.counts
    assert np.array_equal(first.times, second.times)


def test_event_sim_refuses_unsorted_arrivals():
    with pytest.raises(ValueError):
        counting.simulate(np.array([20, 10]) * NS, CYCLE)


def test_no_arrivals_no_counts():
    outcome = counting.simulate(np.array([]), CYCLE)
    assert outcome.counts == 0 and outcome.avalanches == 0


# Poisson trains and the sweep

def test_poisson_train_is_seeded():
    first = counting.poisson_arrivals(1e8, 1e-5, seed=3)
    assert np.array_equal(first, counting.poisson_arrivals(1e8, 1e-5, seed=3))
    assert not np.array_equal(first, counting.poisson_arrivals(1e8, 1e-5, seed=4))
    assert np.all(np.diff(first) > 0) and first[0] >= 0 and first[-1] < 1e-5


def test_poisson_train_has_its_rate():
    arrivals = counting.poisson_arrivals(1e8, 1e-3, seed=1)
    assert arrivals.size == pytest.approx(1e5, rel=0.02)


def test_event_sim_follows_the_active_law_at_low_rate():
    rate, duration = 1e7, 1e-2
    counted = counting.sweep(CYCLE, [rate], duration, seed=11)[0]
    assert counted == pytest.approx(float(counting.active(rate, CYCLE.dead)), rel=0.03)


def test_sweep_rises_and_then_bends_over():
    rates = np.array([1e6, 1e7, 1e8, 5 / CYCLE.dead])
    counted = counting.sweep(CYCLE, rates, 1e-3, seed=5)
    assert np.all(np.diff(counted) > 0)
    assert counted[0] == pytest.approx(1e6, rel=0.1)
    assert counted[-1] < rates[-1] / 3


def test_sweep_takes_one_train_length_for_each_rate():
    rates = np.array([1e7, 1e8])
    lengths = np.array([2e-4, 3e-5])
    together = counting.sweep(CYCLE, rates, lengths, seed=7)
    apart = [counting.sweep(CYCLE, [rate], length, seed=7 + index)[0]
             for index, (rate, length) in enumerate(zip(rates, lengths))]
    assert list(together) == apart
    with pytest.raises(ValueError):
        counting.sweep(CYCLE, rates, np.array([1e-4, 1e-4, 1e-4]), seed=7)


# flux bench figures

def flux_waves(pulse_starts_ns, latch_starts_ns, end_ns=2280.0, latch_ns=2.0):
    """Waveforms of a flux run with pulses of 4 ns on PULSE and 2 ns on the SPAD latch."""
    time = np.arange(0.0, end_ns + 0.05, 0.05) * NS

    def train(starts_ns, width_ns, high):
        wave = np.zeros_like(time)
        for start in starts_ns:
            wave[(time >= start * NS) & (time < (start + width_ns) * NS)] = high
        return wave

    return {
        "time": time,
        "v(trig)": train(latch_starts_ns, 0.09, 1.0),
        "v(pulse)": train(pulse_starts_ns, 4.0, 1.2),
        "v(cat)": np.full_like(time, 4.98),
        "v(xspad.latch)": train(latch_starts_ns, latch_ns, 1.0),
        "v(xdut.qg)": train([start - 0.1 for start in pulse_starts_ns], 4.6, 3.3),
        "v(xdut.rch)": np.zeros_like(time),
        "v(xdut.arm)": np.full_like(time, 3.3),
        "v(xdut.detb)": np.full_like(time, 3.3),
        "v(xdut.ref)": np.full_like(time, 1.6),
    }


def test_flux_figures_count_edges():
    waves = flux_waves([1300.9, 1318.5, 1400.9], [1300, 1316, 1400, 1500])
    found = flux_post.figures(waves, 3.3, 1.2)
    assert found["pulses"] == 3
    assert found["avalanches"] == 4
    assert found["trig_edges"] == 4
    assert found["early_pulses"] == 0
    assert found["rearmed_end"] == 1
    assert found["qg_high_max_ns"] == pytest.approx(4.6, abs=0.1)
    assert found["brief_avalanches"] == 0


def test_flux_figures_count_brief_avalanches():
    waves = flux_waves([1300.9], [1300, 1310, 1320], latch_ns=0.1)
    assert flux_post.figures(waves, 3.3, 1.2)["brief_avalanches"] == 3


def test_flux_figures_flag_early_pulses_and_a_stuck_quench():
    waves = flux_waves([1000.0, 1300.9], [1300])
    waves["v(xdut.qg)"][waves["time"] > 1301 * NS] = 3.3
    found = flux_post.figures(waves, 3.3, 1.2)
    assert found["early_pulses"] == 1
    assert found["rearmed_end"] == 0
    assert found["qg_high_max_ns"] > 900


def test_flux_figures_refuse_a_short_or_incomplete_run():
    with pytest.raises(flux_post.MeasureError):
        flux_post.figures(flux_waves([], [], end_ns=2000.0), 3.3, 1.2)
    waves = flux_waves([], [])
    del waves["v(xspad.latch)"]
    with pytest.raises(flux_post.MeasureError):
        flux_post.figures(waves, 3.3, 1.2)


def test_flux_post_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD12", "1.2")
    assert flux_post.main() != 0


def test_flux_report_names_the_runs_at_a_time():
    import run_flux
    stored = [dict(seconds=100.0, jobs=5), dict(seconds=90.0, jobs=2), dict(seconds=None, jobs=None)]
    assert run_flux.sharing(stored) == "with 2 or 5 runs at a time, one ngspice thread each"
    assert "no run stored" in run_flux.sharing([dict(seconds=100.0)])
