"""Datasheet plots from bench runs"""

import argparse
import csv
import importlib
import json
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402
import measure  # noqa: E402
import stress  # noqa: E402

FLUX_COLUMNS = ["photon_rate", "window_s", "photons", "pulses", "avalanches", "model_counts"]
OFFSET_LINE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SIZE = (6.4, 4.8)
DPI = 100


class PlotError(Exception):
    pass


def finite(value, what):
    """A finite float, or a PlotError naming what it is."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{what} is not a finite number: {value!r}")
    return float(value)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)", flush=True)


def quench_cycle(raw, label, out):
    """CAT, SENSE, QG, RCH and ARM around the first regular avalanche."""
    waves = stress.read_raw(raw)
    time = waves["time"]
    trigger = measure.crossing(time, waves["trig"], 0.5, "rise")
    keep = (time > trigger - 2e-9) & (time < trigger + 16e-9)
    shown = (time[keep] - trigger) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(shown, waves["cat"][keep], label="CAT")
    top.plot(shown, waves["xdut.sense"][keep], label="SENSE")
    top.set_ylabel("V")
    top.legend(loc="right")
    for name in ("qg", "rch", "arm", "detb"):
        bottom.plot(shown, waves[f"xdut.{name}"][keep], label=name.upper())
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after the avalanche trigger (ns)")
    bottom.legend(loc="right")
    figure.suptitle(f"One quench and recharge, quench bench at tt,\n{label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"wrote {out}", flush=True)


# Count rate

def read_flux(path):
    """Rows of a flux CSV as a dict of arrays, one entry a column."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no flux table {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    # make flux writes one comment line that names its generator ahead of the header
    while lines and lines[0] and lines[0][0].startswith("#"):
        lines.pop(0)
    if not lines or lines[0] != FLUX_COLUMNS:
        raise PlotError(f"{path} does not start with the header {','.join(FLUX_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(FLUX_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(line)} fields, the header has {len(FLUX_COLUMNS)}")
        try:
            row = [float(word) for word in line]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: a field is not a number") from error
        if not all(map(math.isfinite, row)) or min(row) < 0 or row[1] <= 0:
            raise PlotError(f"{path}:{number}: rates and counts must be finite, the window above 0")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(FLUX_COLUMNS)}


def read_cycle(path, counting):
    """The cycle_ns stages of a model JSON file, read by the counting model."""
    try:
        return counting.Cycle.from_json(path)
    except counting.CycleError as error:
        raise PlotError(str(error)) from error


def counting_model():
    """The counting model, which must be importable from the project."""
    sys.path.insert(0, str(ROOT))
    try:
        return importlib.import_module("model.counting")
    except ImportError as error:
        raise PlotError(f"count-rate needs the counting model in model/counting.py: {error}") from error


def count_rate(flux_path, cycle_path, label, out, seed=1):
    flux = read_flux(flux_path)
    counting = counting_model()
    cycle = read_cycle(cycle_path, counting)
    dead = cycle.dead
    print(f"dead time {dead * 1e9:.2f} ns from {cycle_path}", flush=True)

    # sweep the laws and the event model to well past saturation
    photons = flux["photons"] / flux["window_s"]
    highest = max(10.0 / dead, 2.0 * float(photons.max()))
    rates = np.geomspace(1e6, highest, 40)
    print(f"event model at {rates.size} photon rates up to {highest:.3g}/s", flush=True)
    # about 20000 photons a train, whatever the rate
    simulated = counting.sweep(cycle, rates, 2e4 / rates, seed)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(rates, counting.active(rates, dead), label="active law n/(1+n t)")
    axes.loglog(rates, counting.passive(rates, dead), label="passive law n exp(-n t)")
    axes.loglog(rates, simulated, ":", color="black", label="event model, Poisson trains")
    axes.loglog(photons, flux["pulses"] / flux["window_s"], "o", color="tab:red", label="transistors, PULSE edges")
    axes.loglog(photons, flux["model_counts"] / flux["window_s"], "x", color="black",
                label="event model, same photons")
    axes.axhline(1.0 / dead, color="grey", linewidth=0.8, linestyle="--")
    axes.text(rates[0], 1.0 / dead, f" 1/t_dead, t_dead = {dead * 1e9:.2f} ns", va="bottom", fontsize=8)
    axes.set_ylim(bottom=rates[0] / 3, top=3.0 / dead)
    axes.set_xlabel("photon rate (1/s)")
    axes.set_ylabel("count rate (1/s)")
    axes.set_title(f"Count rate against photon rate, {label}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, which="major", linewidth=0.3)
    save(figure, out)


# Threshold offset

def run_folders(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"no folder {folder}: the run did not hold bench {bench}")
    found = sorted(path for path in folder.iterdir() if path.is_dir())
    if not found:
        raise PlotError(f"{folder} holds no runs")
    return found


def split_run_name(name, corners):
    """(corner, sample) of a run folder name such as ss_cold_sample_3; the nominal run has sample 0."""
    for corner in corners:
        if name == corner:
            return corner, 0
        match = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)
        if match:
            return corner, int(match[1])
    raise PlotError(f"run folder {name} names no known corner ({', '.join(corners)})")


def read_offset_log(path):
    """offset_mv of one threshold run, or None when the run printed none or a value that is not finite."""
    if not path.is_file():
        raise PlotError(f"no run log {path}")
    found = OFFSET_LINE.findall(path.read_text(errors="replace"))
    try:
        numbers = {float(word) for word in found}
    except ValueError as error:
        raise PlotError(f"{path}: garbled offset_mv line ({', '.join(found)})") from error
    if len(numbers) > 1:
        raise PlotError(f"{path}: offset_mv printed with {len(numbers)} different values")
    if not numbers or not all(map(math.isfinite, numbers)):
        return None
    return numbers.pop()


def read_offsets(run, corners):
    """Per corner, the nominal offset, the sample offsets and the runs that gave none."""
    offsets = {}
    for folder in run_folders(run, "threshold"):
        corner, sample = split_run_name(folder.name, corners)
        entry = offsets.setdefault(corner, {"nominal": None, "samples": {}, "missing": []})
        value = read_offset_log(folder / "run.log")
        if value is None:
            entry["missing"].append(folder.name)
        elif sample:
            entry["samples"][sample] = value
        else:
            entry["nominal"] = value
    return {corner: offsets[corner] for corner in corners if corner in offsets}


def spread(samples):
    """Mean less and plus 3 sigma, as signoff takes them."""
    if len(samples) < 2:
        raise PlotError(f"{len(samples)} samples give no sigma")
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


def offset(run, label, out, config=datasheet_tables.CONFIG):
    corners, rows = datasheet_tables.read_config(config)
    values = datasheet_tables.read_values(Path(run) / "spec" / "values.csv", corners)
    offsets = read_offsets(run, corners)
    limit = rows["offset"]

    # check the spread against the one signoff wrote, where it wrote one
    bounds = {}
    for corner, entry in offsets.items():
        samples = list(entry["samples"].values())
        bounds[corner] = spread(samples)
        written = sorted(value[3] for value in values if value[0] == "offset" and value[1] == corner)
        if written and not np.allclose(written, bounds[corner], atol=1e-3):
            raise PlotError(f"{corner}: mean and 3 sigma of the run logs {bounds[corner]} differ from values.csv {written}")
        missing = f", no value from {', '.join(entry['missing'])}" if entry["missing"] else ""
        print(f"{corner}: {len(samples)} samples, {bounds[corner][0]:.2f} to {bounds[corner][1]:.2f} mV{missing}",
              flush=True)

    figure, axes = plt.subplots(figsize=SIZE)
    notes = []
    for index, (corner, entry) in enumerate(offsets.items()):
        samples = np.array(list(entry["samples"].values()))
        jitter = np.linspace(-0.15, 0.15, samples.size)
        axes.plot(index + jitter, samples, ".", color="tab:blue", markersize=4,
                  label="samples" if index == 0 else None)
        low, high = bounds[corner]
        axes.plot([index - 0.25, index + 0.25], [low, low], color="tab:red", label="mean and 3 sigma" if index == 0 else None)
        axes.plot([index - 0.25, index + 0.25], [high, high], color="tab:red")
        if entry["nominal"] is not None:
            axes.plot(index, entry["nominal"], "D", color="black", markersize=5,
                      label="nominal sample" if index == 0 else None)
        notes += entry["missing"]
    for bar in (limit.get("min"), limit.get("max")):
        if bar is not None:
            axes.axhline(bar, color="grey", linestyle="--", linewidth=0.8,
                         label="specification limit" if bar == limit.get("max") else None)
    axes.set_xticks(range(len(offsets)), [f"{corner}\n{len(entry['samples'])} samples" for corner, entry in offsets.items()],
                    fontsize=8)
    axes.set_xlim(-0.6, len(offsets) - 0.4)
    axes.set_ylabel("threshold offset at the cathode (mV)")
    axes.set_title(f"Threshold offset, threshold bench, {label}", fontsize=9)
    if notes:
        axes.text(0.01, 0.01, "no value: " + ", ".join(notes), transform=axes.transAxes, fontsize=7, va="bottom")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out)


# Dead time by stage

def read_model_json(path):
    """Stages in cycle order and both dead times, in ns, from one model bench run."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlotError(f"can't read {path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("stages_ns"), dict) or not data["stages_ns"]:
        raise PlotError(f"{path} has no stages_ns object")
    stages = {name: finite(value, f"{path}: stage {name}") for name, value in data["stages_ns"].items()}
    if min(stages.values()) < 0:
        raise PlotError(f"{path}: a stage is negative")
    model = finite(data.get("dead_model_ns"), f"{path}: dead_model_ns")
    transistor = finite(data.get("dead_transistor_ns"), f"{path}: dead_transistor_ns")

    # the stages must add up to the model's own dead time
    if abs(sum(stages.values()) - model) > 0.01:
        raise PlotError(f"{path}: stages add up to {sum(stages.values()):.3f} ns, dead_model_ns is {model:.3f} ns")
    return {"stages": stages, "model": model, "transistor": transistor}


def read_dead_stages(run, corners):
    records = {}
    for folder in run_folders(run, "model"):
        corner, sample = split_run_name(folder.name, corners)
        if sample:
            raise PlotError(f"{folder}: the model bench has no mismatch samples")
        records[corner] = read_model_json(folder / "model.json")
    names = [list(record["stages"]) for record in records.values()]
    if any(order != names[0] for order in names):
        raise PlotError("the corners list different stages or a different order")
    return {corner: records[corner] for corner in corners if corner in records}


def dead_stages(run, label, out, config=datasheet_tables.CONFIG):
    corners, rows = datasheet_tables.read_config(config)
    records = read_dead_stages(run, corners)
    for corner, record in records.items():
        error = (record["model"] - record["transistor"]) / record["transistor"] * 100
        print(f"{corner}: model {record['model']:.2f} ns, transistors {record['transistor']:.2f} ns ({error:+.1f}%)",
              flush=True)

    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(records))
    names = list(next(iter(records.values()))["stages"])
    colours = plt.get_cmap("tab10").colors
    base = np.zeros(len(records))
    for index, name in enumerate(names):
        heights = np.array([record["stages"][name] for record in records.values()])
        axes.bar(positions, heights, 0.6, bottom=base, label=name, color=colours[index % len(colours)])
        base += heights
    axes.plot(positions, [record["transistor"] for record in records.values()], "D", color="black",
              label="transistors, whole circuit")
    if rows.get("dead", {}).get("max") is not None:
        axes.axhline(rows["dead"]["max"], color="grey", linestyle="--", linewidth=0.8, label="specification limit")
    axes.set_xticks(positions, list(records))
    axes.set_ylabel("dead time (ns)")
    axes.set_title(f"Dead time by stage, model bench, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)

    cycle = commands.add_parser("quench-cycle", help="waveforms of one quench from a quench bench run")
    cycle.add_argument("--quench", type=Path, required=True, help="quench.raw of a quench bench run")

    rate = commands.add_parser("count-rate", help="count rate against photon rate")
    rate.add_argument("--flux", type=Path, default=ROOT / "doc" / "flux.csv", help="flux table of make flux")
    rate.add_argument("--cycle", type=Path, required=True, help="model JSON with cycle_ns")

    for name, words in (("offset", "threshold offset per corner"), ("dead-stages", "dead time by stage per corner")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--run", type=Path, required=True, help="folder of a signoff run")
    for command in commands.choices.values():
        command.add_argument("--out", type=Path, default=Path(__file__).parent)
        command.add_argument("--label", required=True, help="the run, as the plot's title names it")
    arguments = parser.parse_args()

    # run one plot and turn a bad input into a non-zero exit
    try:
        if arguments.command == "quench-cycle":
            quench_cycle(arguments.quench, arguments.label, arguments.out / "quench_cycle.png")
        elif arguments.command == "count-rate":
            count_rate(arguments.flux, arguments.cycle, arguments.label, arguments.out / "count_rate.png")
        elif arguments.command == "offset":
            offset(arguments.run, arguments.label, arguments.out / "offset.png")
        else:
            dead_stages(arguments.run, arguments.label, arguments.out / "dead_stages.png")
    except (PlotError, datasheet_tables.TableError) as error:
        print(f"make_plots {arguments.command}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    measure.run(main)
