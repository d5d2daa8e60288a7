"""Tests of the datasheet plot readers"""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
import make_plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


# Flux table and cycle

def test_flux_rates():
    flux = make_plots.read_flux(CASES / "flux.csv")
    assert list(flux["photons"] / flux["window_s"]) == pytest.approx([1e7, 1.18e8, 6.04e8])
    assert list(flux["pulses"] / flux["window_s"]) == pytest.approx([1e7, 6e7, 1.01e8])
    assert list(flux["model_counts"]) == [10, 60, 100]


@pytest.mark.parametrize("text", [
    "",
    "photon_rate,window_s,photons,pulses\n1e7,1e-6,10,10\n",
    "photon_rate,window_s,photons,pulses,avalanches,model_counts\n",
    "photon_rate,window_s,photons,pulses,avalanches,model_counts\n1e7,0,10,10,10,10\n",
    "photon_rate,window_s,photons,pulses,avalanches,model_counts\n1e7,1e-6,10,-1,10,10\n",
    "photon_rate,window_s,photons,pulses,avalanches,model_counts\n1e7,1e-6,10,10,10\n",
])
def test_bad_flux_tables_fail(tmp_path, text):
    path = tmp_path / "flux.csv"
    path.write_text(text)
    with pytest.raises(make_plots.PlotError):
        make_plots.read_flux(path)


def test_garbled_and_missing_flux_fail(tmp_path):
    with pytest.raises(make_plots.PlotError, match="line|:3"):
        make_plots.read_flux(CASES / "flux_garbled.csv")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_flux(tmp_path / "flux.csv")


def test_cycle_and_dead_time():
    cycle = make_plots.read_cycle(CASES / "run" / "spec" / "model" / "tt" / "model.json", make_plots.counting_model())
    assert cycle.detect == pytest.approx(0.85e-9)
    assert cycle.timeout == pytest.approx(3.0e-9)
    assert cycle.dead == pytest.approx(8.0e-9)


@pytest.mark.parametrize("record", [
    {},
    {"cycle_ns": {"detect": 0.9, "holdoff": 4.6, "recharge": 2.9}},
    {"cycle_ns": {"detect": 0.9, "holdoff": "long", "recharge": 2.9, "timeout": 3.0}},
    {"cycle_ns": {"detect": 0.9, "holdoff": 4.6, "recharge": -2.9, "timeout": 3.0}},
])
def test_bad_cycles_fail(tmp_path, record):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(make_plots.PlotError):
        make_plots.read_cycle(path, make_plots.counting_model())


def test_count_rate_fails_without_the_model(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.counting", None)
    with pytest.raises(make_plots.PlotError, match="model/counting.py"):
        make_plots.count_rate(CASES / "flux.csv", CASES / "run" / "spec" / "model" / "tt" / "model.json", "test",
                              tmp_path / "count_rate.png")
    assert not (tmp_path / "count_rate.png").exists()


# Threshold offset

def test_offsets_by_corner_and_sample():
    offsets = make_plots.read_offsets(CASES / "run", CORNERS)
    assert list(offsets) == ["tt", "ss_cold"]
    assert offsets["tt"]["nominal"] == -0.5
    assert offsets["tt"]["samples"] == {1: -1.0, 2: 0.0, 3: 4.0}
    assert offsets["ss_cold"]["samples"] == {1: 2.0, 2: 4.0, 3: 6.0}
    assert offsets["ss_cold"]["missing"] == []


def test_spread_is_mean_and_three_sigma():
    assert make_plots.spread([2.0, 4.0, 6.0]) == pytest.approx((-2.0, 10.0))
    assert make_plots.spread([4.0, -1.0, 0.0]) == pytest.approx((1 - 3 * math.sqrt(7), 1 + 3 * math.sqrt(7)))
    with pytest.raises(make_plots.PlotError):
        make_plots.spread([1.0])


def test_run_names():
    assert make_plots.split_run_name("ss_cold_sample_12", CORNERS) == ("ss_cold", 12)
    assert make_plots.split_run_name("ff_hot", CORNERS) == ("ff_hot", 0)
    with pytest.raises(make_plots.PlotError):
        make_plots.split_run_name("tt_hot_sample_1", CORNERS)


def test_offset_plot(tmp_path):
    make_plots.offset(CASES / "run", "test run", tmp_path / "offset.png")
    assert 0 < (tmp_path / "offset.png").stat().st_size < 80_000


def test_run_without_a_value_is_listed(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "threshold" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 0.0000000000e+00\n", ""))
    offsets = make_plots.read_offsets(run, CORNERS)
    assert offsets["tt"]["missing"] == ["tt_sample_2"]
    assert 2 not in offsets["tt"]["samples"]


def test_garbled_offset_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(CASES / "offset_garbled.log", run / "spec" / "threshold" / "tt_sample_2" / "run.log")
    with pytest.raises(make_plots.PlotError, match="garbled"):
        make_plots.read_offsets(run, CORNERS)


def test_offset_disagreeing_with_values_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace('"ss_cold, 3sigma of 3 samples",10.0', '"ss_cold, 3sigma of 3 samples",20.0'))
    with pytest.raises(make_plots.PlotError, match="differ"):
        make_plots.offset(run, "test run", tmp_path / "offset.png")


def test_offset_fails_without_runs(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "threshold")
    with pytest.raises(make_plots.PlotError, match="threshold"):
        make_plots.offset(run, "test run", tmp_path / "offset.png")


# Dead time by stage

def test_dead_stages_in_cycle_order():
    records = make_plots.read_dead_stages(CASES / "run", CORNERS)
    assert list(records) == ["tt", "ss_hot"]
    assert list(records["tt"]["stages"])[:3] == ["crossing", "comparator", "qg_drive"]
    assert records["tt"]["stages"]["holdoff"] == 4.2
    assert records["tt"]["model"] == pytest.approx(8.0)
    assert records["ss_hot"]["transistor"] == 10.7


def test_dead_stages_plot(tmp_path):
    make_plots.dead_stages(CASES / "run", "test run", tmp_path / "dead_stages.png")
    assert 0 < (tmp_path / "dead_stages.png").stat().st_size < 80_000


def test_garbled_model_json_fails(tmp_path):
    with pytest.raises(make_plots.PlotError, match="holdoff"):
        make_plots.read_model_json(CASES / "model_garbled.json")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_model_json(tmp_path / "model.json")


def test_stages_that_do_not_add_up_fail(tmp_path):
    record = json.loads((CASES / "run" / "spec" / "model" / "tt" / "model.json").read_text())
    record["dead_model_ns"] = 16.0
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(make_plots.PlotError, match="add up"):
        make_plots.read_model_json(path)


def test_corner_without_model_json_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "model" / "ss_hot" / "model.json").unlink()
    with pytest.raises(make_plots.PlotError, match="ss_hot"):
        make_plots.read_dead_stages(run, CORNERS)


# Command line

@pytest.mark.parametrize("arguments", [
    ["offset", "--run", "missing_run", "--label", "test"],
    ["dead-stages", "--run", "missing_run", "--label", "test"],
    ["count-rate", "--flux", str(CASES / "flux_garbled.csv"), "--cycle", str(CASES / "run" / "spec" / "model" / "tt" / "model.json"),
     "--label", "test"],
])
def test_command_exits_non_zero_on_bad_input(tmp_path, arguments):
    script = Path(make_plots.__file__)
    done = subprocess.run([sys.executable, str(script), *arguments, "--out", str(tmp_path)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "make_plots" in done.stderr
    assert not list(tmp_path.glob("*.png"))
