"""Crossed-corner runs"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/cascode_warden_crossings.toml"
CORNERS = ("ss_bcs_cold", "ff_wcs_hot", "ff_hot_low", "ss_hot_high", "tt_cold", "tt_hot")
BENCHES = ("threshold", "settle", "quench")
ROW = re.compile(r"^row (\S+), (met|missed) on the (\w+): (.*) at (\S+)$")
REPORT = Path("doc/crossings.rst")


def run(bench, corner):
    """One bench at one corner in its own folder."""
    folder = Path("build/crossings") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    print(f"running {bench} at {corner}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    rows = [match.groups() for match in map(ROW.match, done.stdout.splitlines()) if match]
    figures = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
    if done.returncode != 0 and not rows:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        rows = [("(run)", "failed", "schematic", " / ".join(tail), corner)]
    print(f"finished {bench} at {corner}: {sum(row[1] == 'missed' for row in rows)} missed", flush=True)
    return bench, corner, " ".join(command), rows, figures


def write(results):
    lines = [
        "Crossed corners",
        "===============",
        "",
        "This page is written by ``crossings/run_crossings.py`` (``make crossings``) and is not edited by hand.",
        "Each block's shortest bench ran once at the corners that the specification's ranges allow beyond the",
        "five locked corners, on the schematic. The threshold bench ran its nominal sample only.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Row",
        "     - Result",
        "     - Figure",
    ]
    for bench, corner, _, rows, _ in results:
        for name, verdict, _, figure, _ in rows:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {verdict}", f"     - {figure}"]
    lines += ["", "Commands", "--------", ""]
    lines += [f"- ``{command}``" for _, _, command, _, _ in results]
    lines += ["", "Printed figures", "---------------", ""]
    for _, _, _, _, figures in results:
        lines += [f"- ``{figure}``" for figure in figures]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT}", flush=True)


def main():
    jobs = int(os.environ.get("JOBS", "4"))
    cases = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))
    write(results)
    missed = sum(row[1] != "met" for result in results for row in result[3])
    print(f"{missed} rows missed or failed at the crossed corners", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
