"""Tests of the bench-time table"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402


def make_run(folder, start, end):
    """A run folder whose command file is dated `start` and whose last log is dated `end`."""
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    (folder / "run.log").write_text("ngspice output\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))
    return folder


def write_samples(path, rows):
    path.write_text("pid,cpu_s,folder\n" + "".join(f"{pid},{cpu},{folder}\n" for pid, cpu, folder in rows))
    return path


def test_one_run_known_answer(tmp_path):
    print("reading a run of 12.5 s CPU over 30 s", flush=True)
    run = make_run(tmp_path / "quench" / "tt", 1000.0, 1030.0)
    cpu = bench_times.read_samples(write_samples(tmp_path / "cpu.csv", [(11, 12.5, run)]))
    seconds, wall = bench_times.run_times(run, cpu)
    assert seconds == pytest.approx(12.5)
    assert wall == pytest.approx(30.0)


def test_several_processes_in_one_folder_add_up(tmp_path):
    run = make_run(tmp_path / "model" / "tt", 0.0, 10.0)
    other = make_run(tmp_path / "model" / "ss_hot", 0.0, 10.0)
    cpu = bench_times.read_samples(write_samples(tmp_path / "cpu.csv", [(1, 2.0, run), (2, 3.5, run), (3, 100, other)]))
    assert bench_times.run_times(run, cpu)[0] == pytest.approx(5.5)


@pytest.mark.parametrize("first_wall, second_wall", [(6.0, 9.0), (9.0, 6.0)])
def test_samples_add_cpu_and_keep_the_longest_wall(tmp_path, first_wall, second_wall):
    first = make_run(tmp_path / "spec" / "threshold" / "tt_sample_1", 0.0, first_wall)
    second = make_run(tmp_path / "spec" / "threshold" / "tt_sample_2", 0.0, second_wall)
    cold = make_run(tmp_path / "spec" / "threshold" / "ff_cold_sample_1", 0.0, 2.0)
    cpu = bench_times.read_samples(write_samples(tmp_path / "cpu.csv", [(1, 5, first), (2, 7, second), (3, 3, cold)]))
    table = bench_times.bench_times(tmp_path / "spec", cpu)
    runs, seconds, wall = table["threshold"]["tt"]
    assert (runs, seconds, wall) == (2, pytest.approx(12.0), pytest.approx(9.0))
    assert table["threshold"]["ff_cold"] == (1, pytest.approx(3.0), pytest.approx(2.0))


def test_command_bench_without_corner_goes_to_none(tmp_path):
    run = make_run(tmp_path / "spec" / "rules" / "run", 0.0, 1.0)
    cpu = bench_times.read_samples(write_samples(tmp_path / "cpu.csv", [(1, 1, run)]))
    assert "none" in bench_times.bench_times(tmp_path / "spec", cpu)["rules"]


def test_render_places_cells_under_their_corners():
    rows = [("cascode_warden", "quench", {"ss_hot": (1, 250.4, 260.0), "tt": (1, 100.0, 120.6)})]
    text = bench_times.render(rows, "a test run")
    line = [row for row in text.splitlines() if row.startswith("| cascode_warden")][0]
    cells = [part.strip() for part in line.strip("|").split("|")]
    assert cells[2] == "100 / 121"
    assert cells[3] == ""
    assert cells[4] == "250 / 260"


def test_faults_are_listed_after_benches(tmp_path):
    bench = make_run(tmp_path / "cw_comparator" / "spec" / "comparator_vce" / "tt", 0.0, 1.0)
    fault = make_run(tmp_path / "cw_comparator" / "faults" / "no_bleed" / "run" / "spec" / "comparator_vce" / "tt", 0.0, 3.0)
    cpu = bench_times.read_samples(write_samples(tmp_path / "cpu.csv", [(1, 1, bench), (2, 2, fault)]))
    rows = bench_times.collect(tmp_path, cpu)
    assert [row[1] for row in rows] == ["comparator_vce", "fault no_bleed (comparator_vce)"]
    assert rows[1][2]["tt"] == (1, pytest.approx(2.0), pytest.approx(3.0))


def test_run_without_cpu_sample_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", 0.0, 1.0)
    with pytest.raises(bench_times.TimesError, match="no CPU sample"):
        bench_times.run_times(run, {})


@pytest.mark.parametrize("line", ["1,abc,/run", "1,2.0", "1,-3,/run", "1,2,"])
def test_garbled_sample_line_fails(tmp_path, line):
    path = tmp_path / "cpu.csv"
    path.write_text("pid,cpu_s,folder\n" + line + "\n")
    with pytest.raises(bench_times.TimesError, match="unparsed"):
        bench_times.read_samples(path)


def test_missing_sample_file_or_header_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no CPU sample file"):
        bench_times.read_samples(tmp_path / "none.csv")
    path = tmp_path / "cpu.csv"
    path.write_text("1,2,/run\n")
    with pytest.raises(bench_times.TimesError, match="header"):
        bench_times.read_samples(path)


def test_missing_command_file_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", 0.0, 1.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(bench_times.TimesError, match="run.log.cmd"):
        bench_times.run_times(run, {str(run.resolve()): 1.0})


def test_command_bench_without_ngspice_has_wall_time_only(tmp_path):
    run = tmp_path / "seq" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* none\n")
    (run / "command.log").write_text("seq passed\n")
    os.utime(run / "cells.spice", (100.0, 100.0))
    os.utime(run / "command.log", (112.0, 112.0))
    seconds, wall = bench_times.run_times(run, {})
    assert seconds is None
    assert wall == pytest.approx(12.0)
    assert bench_times.cell((1, None, 12.0)) == "no ngspice / 12"


def test_run_that_ends_before_it_starts_fails(tmp_path):
    run = make_run(tmp_path / "quench" / "tt", 50.0, 10.0)
    with pytest.raises(bench_times.TimesError, match="ends before"):
        bench_times.run_times(run, {str(run.resolve()): 1.0})


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.bench_times(tmp_path / "spec", {})


def test_readme_needs_one_section():
    table = bench_times.BEGIN + "\nnew\n" + bench_times.END
    text = "intro\n" + bench_times.BEGIN + "\nold\n" + bench_times.END + "\nrest\n"
    assert bench_times.replace_section(text, table) == "intro\n" + table + "\nrest\n"
    with pytest.raises(bench_times.TimesError):
        bench_times.replace_section("no section here", table)
