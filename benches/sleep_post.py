"""Sleep bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

RM = "xdut.xrecharge.rm"
STACK = "xdut.xrecharge."
SETTLED_V = 0.5e-3
PD_MOVED_V = 1e-3
SLEEP_KEPT = 100e-9
RECHARGE_TAIL = 5e-9


def figures(waves, found):
    time = waves["time"]

    # PD high from the first kept point, then one release
    # Sleep ends where PD has moved by 1 mV, since the logic follows its edge
    # at once and the rails leave no margin at the fast corners.
    pd_level = measure.maximum(time, waves["vdd12"]) / 2
    if waves["pd"][0] < pd_level:
        raise MeasureError("PD is low at the start, so the kept run does not start asleep")
    release = measure.crossing(time, waves["pd"], pd_level, "fall")
    awake = measure.crossing(time, waves["pd"], waves["pd"][0] - PD_MOVED_V, "fall")
    if awake - time[0] < SLEEP_KEPT:
        raise MeasureError(f"only {(awake - time[0]) * 1e9:.1f} ns of sleep kept, too short to show RM settled")

    # first recharge after the release, and RG back up after it
    rch_level = measure.maximum(time, waves["vdd33"]) / 2
    rch_start = measure.crossing(time, waves["xdut.rch"], rch_level, "rise", after=release)
    rch_end = measure.crossing(time, waves["xdut.rch"], rch_level, "fall", after=rch_start)
    stop = rch_end + RECHARGE_TAIL
    if stop > time[-1]:
        raise MeasureError(f"the run ends {(stop - time[-1]) * 1e9:.1f} ns before the first recharge is over")

    # RM must hold still over the sleep that the run keeps.
    asleep = measure.window(time, None, awake)
    rm = stress.node(waves, RM)[asleep]
    drift = float(np.max(np.abs(rm - rm[0])))
    if drift > SETTLED_V:
        raise MeasureError(f"RM moves {drift * 1e3:.2f} mV in sleep, so the sleep state has not settled")

    # the whole front end asleep and waking, then the recharge stack alone
    # (worst_voltages fails when no device lies under STACK)
    stack = [device for device in found if device[0].startswith(STACK)]
    worst = {
        "hv_sleep_v": stress.device_stress(waves, found, None, awake),
        "hv_release_v": stress.device_stress(waves, found, awake, stop),
        "stack_hv_max_v": stress.worst_voltages(waves, stack, stress.substrate(found), None, stop),
    }
    results = stress.report({name: figures_found["hv_max_v"] for name, figures_found in worst.items()})
    results["rm_sleep_v"] = float(rm[-1])
    results["first_recharge_ns"] = (rch_start - release) * 1e9
    return results


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "sleep.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
