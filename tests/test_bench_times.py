"""Tests of the bench-time table"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402


def make_run(folder, cpu_values, start, end, post=None):
    """A run folder whose command file is dated `start` and whose last log is dated `end`."""
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    lines = [f"Total analysis time (seconds) = {value}" for value in cpu_values]
    (folder / "run.log").write_text("ngspice output\n" + "\n".join(lines) + "\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    os.utime(folder / "run.log.cmd", (start, start))
    for path in folder.iterdir():
        if path.name != "run.log.cmd":
            os.utime(path, (end, end))
    return folder


def test_one_run_known_answer(tmp_path):
    print("reading a run of 12.5 s CPU over 30 s", flush=True)
    run = make_run(tmp_path / "quench" / "tt", ["12.5"], 1000.0, 1030.0)
    cpu, wall = bench_times.run_times(run)
    assert cpu == pytest.approx(12.5)
    assert wall == pytest.approx(30.0)


def test_several_decks_add_up_and_post_log_is_left_out(tmp_path):
    run = make_run(tmp_path / "model" / "tt", ["2", "3.5"], 0.0, 10.0, post="Total analysis time (seconds) = 100\n")
    (run / "cycle.log").write_text("Total analysis time (seconds) = 4\n")
    os.utime(run / "cycle.log", (10.0, 10.0))
    cpu, _ = bench_times.run_times(run)
    assert cpu == pytest.approx(9.5)


@pytest.mark.parametrize("first_wall, second_wall", [(6.0, 9.0), (9.0, 6.0)])
def test_samples_add_cpu_and_keep_the_longest_wall(tmp_path, first_wall, second_wall):
    make_run(tmp_path / "spec" / "threshold" / "tt_sample_1", ["5"], 0.0, first_wall)
    make_run(tmp_path / "spec" / "threshold" / "tt_sample_2", ["7"], 0.0, second_wall)
    make_run(tmp_path / "spec" / "threshold" / "ff_cold_sample_1", ["3"], 0.0, 2.0)
    table = bench_times.bench_times(tmp_path / "spec")
    runs, cpu, wall = table["threshold"]["tt"]
    assert (runs, cpu, wall) == (2, pytest.approx(12.0), pytest.approx(9.0))
    assert table["threshold"]["ff_cold"] == (1, pytest.approx(3.0), pytest.approx(2.0))


def test_command_bench_without_corner_goes_to_none(tmp_path):
    make_run(tmp_path / "spec" / "rules" / "run", ["1"], 0.0, 1.0)
    assert "none" in bench_times.bench_times(tmp_path / "spec")["rules"]


def test_render_places_cells_under_their_corners(tmp_path):
    rows = [("cascode_warden", "quench", {"ss_hot": (1, 250.4, 260.0), "tt": (1, 100.0, 120.6)})]
    text = bench_times.render(rows, "a test run")
    line = [row for row in text.splitlines() if row.startswith("| cascode_warden")][0]
    cells = [part.strip() for part in line.strip("|").split("|")]
    assert cells[2] == "100 / 121"
    assert cells[3] == ""
    assert cells[4] == "250 / 260"


def test_faults_are_listed_after_benches(tmp_path):
    make_run(tmp_path / "cw_comparator" / "spec" / "comparator_vce" / "tt", ["1"], 0.0, 1.0)
    make_run(tmp_path / "cw_comparator" / "faults" / "no_bleed" / "run" / "spec" / "comparator_vce" / "tt", ["2"], 0.0, 3.0)
    rows = bench_times.collect(tmp_path)
    assert [row[1] for row in rows] == ["comparator_vce", "fault no_bleed (comparator_vce)"]
    assert rows[1][2]["tt"] == (1, pytest.approx(2.0), pytest.approx(3.0))


def test_missing_cpu_line_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", [], 0.0, 1.0)
    with pytest.raises(bench_times.TimesError, match="no CPU time"):
        bench_times.run_times(run)


def test_garbled_cpu_value_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", ["1.2.3"], 0.0, 1.0)
    with pytest.raises(bench_times.TimesError, match="unparsed"):
        bench_times.run_times(run)


def test_missing_command_file_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", ["1"], 0.0, 1.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(bench_times.TimesError, match="run.log.cmd"):
        bench_times.run_times(run)


def test_run_that_ends_before_it_starts_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", ["1"], 50.0, 10.0)
    with pytest.raises(bench_times.TimesError, match="ends before"):
        bench_times.run_times(run)


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.bench_times(tmp_path / "spec")


def test_readme_needs_one_section():
    table = bench_times.BEGIN + "\nnew\n" + bench_times.END
    text = "intro\n" + bench_times.BEGIN + "\nold\n" + bench_times.END + "\nrest\n"
    assert bench_times.replace_section(text, table) == "intro\n" + table + "\nrest\n"
    with pytest.raises(bench_times.TimesError):
        bench_times.replace_section("no section here", table)
