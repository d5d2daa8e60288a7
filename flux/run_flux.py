#!/usr/bin/env python3
"""Photon flux runs at tt"""

import argparse
import csv
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flux"))
import flux_post  # noqa: E402
from model import counting  # noqa: E402

CONFIG = "flux/flux.toml"
OUT = ROOT / "build" / "flux"
REPORT = ROOT / "doc" / "flux.rst"
TABLE = ROOT / "doc" / "flux.csv"
CORNER = "tt"
FIRST_PHOTON = 1250e-9
WINDOW = 1e-6
RATES = (10e6, 40e6, 120e6, 300e6, 600e6)
SEED_BASE = 2000
EDGE = 20e-12
WIDTH = 90e-12
MAX_JOBS = 5  # five rates, one ngspice thread each, on the 8 cores
STAND_IN_PATH = Path("tests/cases/cycle_tt.json")
STAND_IN = "This file is a stand-in for the model bench's cycle at tt, not a result of it. "
QUENCH_STUCK_NS = 20
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETER = re.compile(r"(?m)^\.param (vdd|vdd12)=(\S+)$")


def tag(rate):
    return f"{round(rate / 1e6):03d}"


def seed(rate):
    return SEED_BASE + round(rate / 1e6)


def arrivals(rate):
    return FIRST_PHOTON + counting.poisson_arrivals(rate, WINDOW, seed(rate))


def pulses(times):
    """Trigger pulses of the photons, merged where one starts before the last has fallen."""
    merged = []
    for start in times:
        if merged and start < merged[-1][1] + EDGE:
            merged[-1][1] = start + WIDTH
        else:
            merged.append([start, start + WIDTH])
    return merged


def write_train(rate, times):
    """The TRIG source of one photon train, one pulse of 90 ps for each photon."""
    points = ["0 0"]
    for start, stop in pulses(times):
        points += [f"{start * 1e9:.4f}n 0", f"{(start + EDGE) * 1e9:.4f}n 1",
                   f"{(stop - EDGE) * 1e9:.4f}n 1", f"{stop * 1e9:.4f}n 0"]
    lines = [f"* Photon train at {rate / 1e6:g} Mphotons/s, seed {seed(rate)}, {len(times)} photons",
             "* Written by flux/run_flux.py",
             "vphoton trig 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    path = OUT / f"photons_{tag(rate)}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def sharing(results):
    """How many runs shared the machine, as the stored results say."""
    jobs = sorted({case.get("jobs") for case in results if case["seconds"] is not None and case.get("jobs")})
    if not jobs:
        return "and no run stored how many ran beside it"
    counts = " or ".join(str(count) for count in jobs)
    return f"with {counts} runs at a time, one ngspice thread each"


def run_case(rate, jobs):
    """Simulate one rate, with jobs runs at a time, and return its figures, its wall time and why it failed, if it did."""
    bench = f"flux_{tag(rate)}"
    out = OUT / tag(rate)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out.relative_to(ROOT))]
    print(f"started {bench}", flush=True)
    began = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (out / "sim.log").write_text(done.stdout + done.stderr)
    figures = {}
    for log in sorted(out.glob(f"spec/{bench}/*/post.log")):
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
    error = None
    if done.returncode < 0:
        error = f"stopped after {seconds:.0f} s, before it finished (signal {-done.returncode})"
    elif "pulses" not in figures:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        error = "no result: " + " / ".join(tail)
    print(f"finished {bench} in {seconds:.0f} s" + (f": {error}" if error else
          f": {figures['pulses']:.0f} pulses, {figures['avalanches']:.0f} avalanches"), flush=True)
    case = dict(rate=rate, figures=figures, seconds=seconds, error=error, command=" ".join(command), jobs=jobs)
    (out / "result.json").write_text(json.dumps(case, indent=1))
    return case


def stored_case(rate):
    """The result of an earlier run of one rate, measured again from its waveforms, or a failure if there is none."""
    path = OUT / tag(rate) / "result.json"
    try:
        case = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        return dict(rate=rate, figures={}, seconds=None, error=f"did not finish, no result stored ({error.__class__.__name__})",
                    command="none", jobs=None)
    if case["error"]:
        return case
    run = OUT / tag(rate) / "spec" / f"flux_{tag(rate)}" / CORNER
    try:
        levels = {name: float(value) for name, value in PARAMETER.findall((run / "run.sp").read_text())}
        waves = flux_post.measure.load(run / "flux.txt")
        case["figures"] = flux_post.figures(waves, levels["vdd"], levels["vdd12"])
    except (OSError, KeyError, flux_post.MeasureError) as error:
        case["figures"], case["error"] = {}, f"stored run can't be measured again: {error}"
    return case


def lockups(case):
    """Plain words for a run that ended stuck, or that counted before the photons came."""
    figures, found = case["figures"], []
    if case["error"]:
        return found
    if figures.get("rearmed_end") != 1:
        found.append(f"not re-armed at the end of the run (CAT at {figures.get('cat_end_v', float('nan')):.2f} V)")
    if figures.get("early_pulses", 0) or figures.get("early_avalanches", 0):
        found.append(f"{figures['early_pulses']:.0f} pulses and {figures['early_avalanches']:.0f} avalanches before the first photon")
    if figures.get("trig_edges") != case["trains"]:
        found.append(f"{figures.get('trig_edges', 0):.0f} trigger edges for {case['trains']} trigger pulses")
    if figures.get("qg_high_max_ns", 0) > QUENCH_STUCK_NS:
        found.append(f"QG held high for {figures['qg_high_max_ns']:.1f} ns during the photons")
    if figures.get("ref_drift_mv", 0) > 1:
        found.append(f"REF moved {figures['ref_drift_mv']:.2f} mV in the 200 ns before the first photon")
    return found


def number(figures, name):
    return f"{figures[name]:.0f}" if name in figures else "none"


def write_csv(results):
    with TABLE.open("w", newline="") as handle:
        handle.write("# Generated by flux/run_flux.py (make flux); do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["photon_rate", "window_s", "photons", "pulses", "avalanches", "model_counts"])
        for case in results:
            figures = case["figures"]
            measured = [f"{figures[name]:.0f}" if name in figures else "" for name in ("pulses", "avalanches")]
            writer.writerow([f"{case['rate']:.6g}", f"{WINDOW:.6g}", case["photons"], *measured, case["model"].counts])


def write_report(results, cycle, cycle_path, command):
    dead = cycle.dead
    lines = [
        "Photon flux",
        "===========",
        "",
        ".. This file is generated by make flux (flux/run_flux.py). Do not edit it.",
        "",
        "The whole front end (cw_frontend with the SPAD bench model and the bench supplies) counts seeded Poisson "
        f"photon trains at {CORNER}, one run for each rate, with the drawn blocks extracted. Each run rests for more "
        f"than 1 us after wake-up so that REF settles, and the photons arrive from {FIRST_PHOTON * 1e9:.0f} ns for "
        f"{WINDOW * 1e6:g} us. Each photon is one trigger pulse of {WIDTH * 1e12:.0f} ps into the SPAD model, which "
        "starts no avalanche while one is running or while CAT is below 0.1 V.",
        "",
        "Pulses are the rising edges of PULSE, and avalanches are the rising edges of the SPAD model's latch. "
        "Brief avalanches are those among them that die within 0.5 ns. The SPAD model gives one when a photon "
        "arrives with CAT just above its 0.1 V limit early in a recharge, and the front end does not count it. "
        "The model column is the event simulation of the counting model for the same arrival list, with the cycle "
        f"read from ``{cycle_path}`` (detect {cycle.detect * 1e9:.2f} ns, hold-off {cycle.holdoff * 1e9:.2f} ns, "
        f"recharge {cycle.recharge * 1e9:.2f} ns, time-out {cycle.timeout * 1e9:.2f} ns, so a dead time of "
        f"{dead * 1e9:.2f} ns). {STAND_IN if cycle_path == STAND_IN_PATH else ''}"
        "The non-paralyzable (active) and paralyzable (passive) laws for that dead time are given as counts in the window. "
        "Note that a hit during a recharge is counted at the time-out and is followed by a hold-off and a time-out only, "
        "so at high flux the event model can count faster than one per dead time.",
        "",
        f"The wall time is that of one ``signoff sim`` run, {sharing(results)}. "
        "The same figures are in ``doc/flux.csv``, whose first line is a comment.",
        "",
        f"The runs were made by ``make flux`` and the table by ``{command}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Photon rate (Mphotons/s)",
        "     - Seed",
        "     - Photons",
        "     - Pulses",
        "     - Avalanches",
        "     - Brief avalanches",
        "     - Model counts",
        "     - Model avalanches",
        "     - Active law (counts)",
        "     - Passive law (counts)",
        "     - Wall time (s)",
    ]
    for case in results:
        rate, figures = case["rate"], case["figures"]
        lines += [
            f"   * - {rate / 1e6:g}",
            f"     - {seed(rate)}",
            f"     - {case['photons']}",
            f"     - {number(figures, 'pulses')}",
            f"     - {number(figures, 'avalanches')}",
            f"     - {number(figures, 'brief_avalanches')}",
            f"     - {case['model'].counts}",
            f"     - {case['model'].avalanches}",
            f"     - {float(counting.active(rate, dead)) * WINDOW:.1f}",
            f"     - {float(counting.passive(rate, dead)) * WINDOW:.1f}",
            f"     - {case['seconds']:.0f}" if case["seconds"] is not None else "     - none",
        ]

    problems = [(case, case["error"] or "; ".join(lockups(case))) for case in results]
    problems = [(case, text) for case, text in problems if text]
    lines += ["", "Failures and lock-ups", "---------------------", ""]
    if problems:
        lines += [f"- {case['rate'] / 1e6:g} Mphotons/s: {text}" for case, text in problems]
    else:
        lines.append("Every run finished, ended re-armed, and counted nothing before the first photon.")
    lines += ["", "Commands", "--------", ""]
    lines += [f"- ``{case['command']}``" for case in results]
    REPORT.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Poisson photon trains through the whole front end")
    parser.add_argument("--cycle", required=True, help="cycle JSON of the model bench")
    parser.add_argument("--jobs", type=int, default=2, help=f"runs at a time, one ngspice thread each, 1 to {MAX_JOBS}")
    parser.add_argument("--report", action="store_true", help="measure the runs in build/flux again and rewrite the report, simulating nothing")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    try:
        cycle = counting.Cycle.from_json(arguments.cycle)
    except counting.CycleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write every train first
    OUT.mkdir(parents=True, exist_ok=True)
    trains = {}
    for rate in RATES:
        times = arrivals(rate)
        if not arguments.report:
            write_train(rate, times)
        trains[rate] = times
        print(f"{rate / 1e6:g} Mphotons/s: {len(times)} photons, seed {seed(rate)}", flush=True)

    # fastest trains first, since they take longest
    order = sorted(RATES, reverse=True)
    if arguments.report:
        results = [stored_case(rate) for rate in order]
    else:
        print(f"running {len(order)} rates at {CORNER}, {arguments.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda rate: run_case(rate, arguments.jobs), order))
    results.sort(key=lambda case: case["rate"])
    for case in results:
        case["photons"] = len(trains[case["rate"]])
        case["trains"] = len(pulses(trains[case["rate"]]))
        case["model"] = counting.simulate(trains[case["rate"]], cycle)

    cycle_path = Path(arguments.cycle).resolve()
    shown = cycle_path.relative_to(ROOT) if cycle_path.is_relative_to(ROOT) else cycle_path
    command = f"python3 flux/run_flux.py --cycle {shown}" + (" --report" if arguments.report else "")
    write_csv(results)
    write_report(results, cycle, shown, command)
    print(f"wrote {REPORT.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}", flush=True)
    failed = [case for case in results if case["error"] or lockups(case)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
