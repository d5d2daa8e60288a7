"""Re-arm sweep figures of one run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

START_WINDOW = 0.3e-9
SETTLED = 5e-9


def figures(waves):
    time = waves["time"]
    edges = measure.crossings(time, waves["trig"], 0.5, "rise")
    if edges.size != 2:
        raise MeasureError(f"expected two avalanche triggers, found {edges.size}")
    first, hit = (float(edge) for edge in edges)
    end = float(time[-1])
    if end - hit < 4 * SETTLED:
        raise MeasureError("the run ends too soon after the second trigger")
    half = measure.value_at(time, waves["vdd33"], first) / 2
    rest = measure.value_at(time, waves["cat"], first)

    # did the second trigger start an avalanche
    starts = measure.crossings(time, waves["xspad.latch"], 0.5, "rise")
    avalanche = bool(np.any((starts >= hit - START_WINDOW) & (starts <= hit + START_WINDOW)))

    # quenches after the second trigger, one for an avalanche and none otherwise
    sets = measure.crossings(time, waves["xdut.qg"], half, "rise")
    later = sets[sets > hit]
    result = {
        "hit_cat_v": measure.value_at(time, waves["cat"], hit),
        "avalanche": float(avalanche),
        "quenches": float(later.size),
    }
    if avalanche and later.size:
        result["quench_ns"] = (later[0] - hit) * 1e9
    cat = waves["cat"]
    current = np.where(cat > 0, cat / 1e3 * waves["xspad.build"], 0.0)
    result["charge_pc"] = measure.average(time, current, hit, end) * (end - hit) * 1e12

    # armed and recharged over the last SETTLED
    keep = measure.window(time, end - SETTLED, end)
    rearmed = (np.all(waves["xdut.arm"][keep] > half) and np.all(waves["xdut.detb"][keep] > half)
               and np.all(waves["xdut.rch"][keep] < half) and np.all(waves["xdut.qg"][keep] < half)
               and np.all(cat[keep] > 0.9 * rest))
    result["rearmed"] = float(rearmed)
    result["passed"] = float(rearmed and later.size == int(avalanche))
    return result


def main():
    waves = stress.read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "rearm_sweep.raw")
    for name, value in figures(waves).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
