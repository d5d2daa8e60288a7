"""Waveform measurements for the benches"""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line") from error
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def window(t, start=None, stop=None):
    keep = np.ones_like(t, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 1:
        raise MeasureError(f"no points between {start} and {stop}")
    return keep


def crossings(t, v, level, edge):
    """All times at which v passes level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def crossing(t, v, level, edge, after=None, before=None):
    """The first crossing inside the window."""
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g} between {after} and {before}")
    return float(times[0])


def value_at(t, v, time):
    if time < t[0] or time > t[-1]:
        raise MeasureError(f"time {time} outside the waveform")
    return float(np.interp(time, t, v))


def maximum(t, v, start=None, stop=None):
    return float(np.max(v[window(t, start, stop)]))


def minimum(t, v, start=None, stop=None):
    return float(np.min(v[window(t, start, stop)]))


def average(t, v, start, stop):
    """Time average of v from start to stop, trapezoidal."""
    if stop <= start:
        raise MeasureError("average over an empty window")
    grid = np.union1d(t[window(t, start, stop)], [start, stop])
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


SETTLE_WINDOW = 200e-9
SETTLE_V = 1e-3


def require_settled(t, v, at, event):
    """Fail unless v moved by SETTLE_V or less in the SETTLE_WINDOW before `at`."""
    keep = window(t, at - SETTLE_WINDOW, at)
    drift = float(np.max(np.abs(v[keep] - value_at(t, v, at))))
    if drift > SETTLE_V:
        raise MeasureError(f"REF moves {drift * 1e3:.2f} mV in the {SETTLE_WINDOW * 1e9:.0f} ns before {event}")


def worst(values, largest=True):
    """The worst of several figures: the largest, or the smallest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value to pick from is not finite")
    return max(values) if largest else min(values)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def run(main):
    """Run a post script, turning a failed measurement into a non-zero exit."""
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
