"""CPU time of every ngspice run, sampled from /proc"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path


def ticks_per_second():
    return os.sysconf("SC_CLK_TCK")


def parse_stat(text):
    """User plus system ticks from the text of /proc/PID/stat."""
    # the command name sits in parentheses and may hold spaces
    close = text.rfind(")")
    if close < 0:
        raise ValueError("no command name in the stat line")
    fields = text[close + 2:].split()
    if len(fields) < 13:
        raise ValueError("stat line cut short")
    return int(fields[11]) + int(fields[12])


def ngspice_processes(proc=Path("/proc")):
    """{pid: (run folder, CPU ticks)} of the ngspice processes alive now."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            folder = os.readlink(entry / "cwd")
            ticks = parse_stat((entry / "stat").read_text())
        except (OSError, ValueError):
            continue
        found[int(entry.name)] = (folder, ticks)
    return found


class Sampler:
    """Keeps the last CPU reading of each ngspice process and writes it once the process is gone."""

    def __init__(self, out, hertz):
        self.out = out
        self.hertz = hertz
        self.alive = {}

    def update(self, now):
        gone = [pid for pid in self.alive if pid not in now]
        for pid in gone:
            self.write(pid, *self.alive.pop(pid))
        self.alive.update(now)

    def write(self, pid, folder, ticks):
        self.out.write(f"{pid},{ticks / self.hertz:.2f},{folder}\n")
        self.out.flush()

    def close(self):
        for pid, (folder, ticks) in self.alive.items():
            self.write(pid, folder, ticks)
        self.alive = {}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample the CPU time of every ngspice run until stopped")
    parser.add_argument("out", type=Path, help="CSV of pid, CPU seconds and run folder")
    parser.add_argument("--period", type=float, default=0.5, help="seconds between samples")
    arguments = parser.parse_args(argv)

    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    with arguments.out.open("w") as out:
        out.write("pid,cpu_s,folder\n")
        sampler = Sampler(out, ticks_per_second())
        print(f"sampling ngspice CPU time into {arguments.out}", flush=True)
        while not stop:
            sampler.update(ngspice_processes())
            time.sleep(arguments.period)
        sampler.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
