"""Awake power-up bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

SETTLED = 50e-9


def figures(waves):
    time = waves["time"]
    end = float(time[-1])
    if end < 2 * SETTLED:
        raise MeasureError(f"the run ends at {end * 1e9:.1f} ns")

    # armed state held over the last SETTLED
    half = measure.value_at(time, waves["vdd33"], end) / 2
    keep = measure.window(time, end - SETTLED, end)
    armed = (np.all(waves["xdut.arm"][keep] > half) and np.all(waves["xdut.detb"][keep] > half)
             and np.all(waves["xdut.rch"][keep] < half) and np.all(waves["xdut.qg"][keep] < half))

    # CAT against VREC at the end
    drop = measure.value_at(time, waves["vrec"], end) - measure.value_at(time, waves["cat"], end)

    # every PULSE is false here, since no avalanche is fired
    pulse_level = measure.value_at(time, waves["vdd12"], end) / 2
    pulses = measure.crossings(time, waves["pulse"], pulse_level, "rise")

    # first time the front end is armed
    ready = measure.crossing(time, waves["xdut.arm"], half, "rise", after=0.0)
    return {
        "armed": float(armed),
        "cat_drop_mv": drop * 1e3,
        "false_pulses": float(pulses.size),
        "ready_ns": ready * 1e9,
    }


def main():
    waves = stress.read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "powerup_awake.raw")
    for name, value in figures(waves).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
