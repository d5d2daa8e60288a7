"""Tests of the ngspice CPU sampler"""

import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cpu_sampler  # noqa: E402

# /proc/PID/stat of a process named "ng spice" whose utime is 250 and stime 50 ticks
STAT = "4242 (ng spice) R 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 0 0 20 0 1 0 100 1000 10 18446744073709551615"


def test_stat_gives_user_plus_system_ticks():
    print("reading a stat line with a space in its command name", flush=True)
    assert cpu_sampler.parse_stat(STAT) == 300


@pytest.mark.parametrize("text", ["4242 ng spice R 1", "4242 (ngspice) R 1 2 3"])
def test_garbled_stat_fails(text):
    with pytest.raises(ValueError):
        cpu_sampler.parse_stat(text)


def make_process(proc, pid, comm, folder, utime):
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    (entry / "comm").write_text(comm + "\n")
    (entry / "stat").write_text(STAT.replace(" 250 50 ", f" {utime} 0 "))
    (entry / "cwd").symlink_to(folder)


def test_only_ngspice_processes_are_read(tmp_path):
    proc = tmp_path / "proc"
    make_process(proc, 10, "ngspice", tmp_path, 500)
    make_process(proc, 11, "python3", tmp_path, 900)
    (proc / "self").mkdir()
    assert cpu_sampler.ngspice_processes(proc) == {10: (str(tmp_path), 500)}


def test_sampler_keeps_the_last_reading_and_writes_when_gone():
    out = io.StringIO()
    sampler = cpu_sampler.Sampler(out, 100)
    sampler.update({1: ("/run/a", 100), 2: ("/run/b", 50)})
    sampler.update({1: ("/run/a", 250)})
    assert out.getvalue() == "2,0.50,/run/b\n"
    sampler.close()
    assert out.getvalue().splitlines()[-1] == "1,2.50,/run/a"
