"""Model table tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import model_table  # noqa: E402

CORNERS = ["tt", "ss_hot"]


def make_run(tmp_path, model=10.0, transistor=9.0, error=None, offsets=(1.0, 3.0)):
    for corner in CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        record = {"dead_model_ns": model, "dead_transistor_ns": transistor,
                  "dead_error_pct": (model - transistor) / transistor * 100 if error is None else error,
                  "threshold": {"offset_mv": -2.0, "sigma_mv": 5.0}}
        (folder / "model.json").write_text(json.dumps(record))
        for sample, value in enumerate(offsets, start=1):
            logs = tmp_path / "spec" / "threshold" / f"{corner}_sample_{sample}"
            logs.mkdir(parents=True)
            (logs / "run.log").write_text(f"cat_rest = 4.98\noffset_mv = {value}\n")
    return tmp_path


def test_rows_carry_the_dead_times_and_the_sample_spread(tmp_path):
    found = model_table.rows(make_run(tmp_path), CORNERS)
    assert [row["corner"] for row in found] == CORNERS
    assert found[0]["error"] == pytest.approx(100 / 9)
    assert found[0]["mean"] == pytest.approx(2.0)
    assert found[0]["spread"] == pytest.approx(2 ** 0.5)
    text = model_table.render(found, "run/spec", "a test run")
    assert "+11.1%" in text and "10.00 ns" in text and "9.00 ns" in text


def test_a_model_below_the_transistors_gives_a_negative_error(tmp_path):
    found = model_table.rows(make_run(tmp_path, model=9.0, transistor=10.0), CORNERS)
    assert found[1]["error"] == pytest.approx(-10.0)


def test_an_error_that_does_not_follow_fails(tmp_path):
    with pytest.raises(model_table.ModelTableError):
        model_table.rows(make_run(tmp_path, error=5.0), CORNERS)


def test_a_missing_corner_or_garbled_record_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(model_table.ModelTableError):
        model_table.rows(run, CORNERS + ["ff_cold"])
    (run / "spec" / "model" / "tt" / "model.json").write_text("{garbled")
    with pytest.raises(model_table.ModelTableError):
        model_table.rows(run, CORNERS)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(model_table.ModelTableError):
        model_table.rows(make_run(tmp_path, offsets=(1.0,)), CORNERS)
