"""Wake bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402
from quench_post import branch  # noqa: E402

SLEEP_SOURCES = {"ipd33_ua": "xsupply.vsource_33", "ipd12_ua": "xsupply.vsource_12"}
RECHARGE_SOURCE = "xsupply.vsource_rec"


def figures(waves, found):
    time = waves["time"]
    releases = measure.crossings(time, waves["pd"], measure.maximum(time, waves["pd"]) / 2, "fall")
    if releases.size == 0:
        raise MeasureError("PD never falls")
    release = float(releases[-1])

    # sleep current of each rail on its own over the last 50 ns of sleep
    # A rail that returns current still counts by its size, so it cannot
    # cancel current drawn from the other rail.
    rails = {
        name: measure.average(time, -branch(waves, source), release - 50e-9, release - 1e-9) * 1e6
        for name, source in SLEEP_SOURCES.items()
    }
    sleep_ua = sum(abs(value) for value in rails.values())
    recharge_ua = measure.average(time, -branch(waves, RECHARGE_SOURCE), release - 50e-9, release - 1e-9) * 1e6

    # first valid quench: the first PULSE after release
    level = measure.maximum(time, waves["vdd12"]) / 2
    pulses = measure.crossings(time, waves["pulse"], level, "rise")
    triggers = measure.crossings(time, waves["trig"], 0.5, "rise")
    awake = pulses[pulses > release]
    if awake.size == 0:
        raise MeasureError("no PULSE after release")
    # count a PULSE with no trigger since the previous PULSE as false
    false_pulses = 0
    previous = -1.0
    for edge in pulses:
        if not np.any((triggers > previous) & (triggers <= edge)):
            false_pulses += 1
        previous = edge

    stress_figures = stress.report(stress.device_stress(waves, found))
    return {
        "ipd_ua": sleep_ua,
        **rails,
        "ivrec_sleep_ua": recharge_ua,
        "wake_ns": (awake[0] - release) * 1e9,
        "false_pulses": float(false_pulses),
        **stress_figures,
    }


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "wake.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
