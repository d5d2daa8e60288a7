"""Recharge-hit bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

HIT_GAP = 20e-9
RG_OFF_DROP = 0.1
QG_ON = 0.5


def split_triggers(time, trig):
    """Regular avalanche triggers, and the hits that follow one within HIT_GAP."""
    edges = measure.crossings(time, trig, 0.5, "rise")
    regular, hits = [], []
    for edge in edges:
        (hits if regular and edge - regular[-1] < HIT_GAP else regular).append(float(edge))
    if not regular:
        raise MeasureError("no avalanche trigger")
    if not hits:
        raise MeasureError("no avalanche struck during a recharge")
    return regular, hits


def avalanche_charge(time, waves, start, stop):
    """Charge through the SPAD's avalanche branch from start to stop, in coulombs."""
    cat = waves["cat"]
    current = np.where(cat > 0, cat / 1e3 * waves["xspad.build"], 0.0)
    return measure.average(time, current, start, stop) * (stop - start)


def rearm_gap(time, waves, quench_on):
    """Time from RG back within RG_OFF_DROP of VREC to QG reaching QG_ON, if a recharge precedes it."""
    level = measure.value_at(time, waves["vrec"], quench_on) - RG_OFF_DROP
    rg = waves["xdut.rg"]
    on = measure.crossings(time, rg, level, "fall")
    on = on[on < quench_on]
    if on.size == 0:
        return None
    off = measure.crossing(time, rg, level, "rise", after=on[-1])
    return quench_on - off


def figures(waves):
    time = waves["time"]
    regular, hits = split_triggers(time, waves["trig"])
    half = measure.value_at(time, waves["vdd33"], regular[0]) / 2
    sets = measure.crossings(time, waves["xdut.qg"], half, "rise")

    # charge and quench time of each hit
    charges, delays = [], []
    for hit in hits:
        if measure.value_at(time, waves["xdut.rch"], hit) < half:
            raise MeasureError(f"the hit at {hit * 1e9:.2f} ns did not strike during a recharge")
        later = [edge for edge in regular if edge > hit]
        stop = later[0] if later else float(time[-1])
        after = sets[(sets > hit) & (sets < stop)]
        if after.size == 0:
            raise MeasureError(f"the hit at {hit * 1e9:.2f} ns was never quenched")
        delays.append((after[0] - hit) * 1e9)
        charges.append(avalanche_charge(time, waves, hit, stop) * 1e12)
        print(f"hit at {hit * 1e9:.2f} ns: CAT {measure.value_at(time, waves['cat'], hit):.3f} V, "
              f"{charges[-1]:.3f} pC, quenched after {delays[-1]:.3f} ns", flush=True)

    # a regular avalanche for scale
    first_stop = min(edge for edge in regular[1:] + hits if edge > regular[0])
    normal = avalanche_charge(time, waves, regular[0], first_stop) * 1e12

    # QG set against the recharge switch turning off
    starts = measure.crossings(time, waves["xdut.qg"], QG_ON, "rise")
    gaps = [value for value in (rearm_gap(time, waves, edge) for edge in starts) if value is not None]
    if not gaps:
        raise MeasureError("no QG set follows a recharge")

    return {
        "charge_pc": measure.worst(charges),
        "quench_ns": measure.worst(delays),
        "normal_charge_pc": normal,
        "charge_ratio": measure.worst(charges) / normal,
        "rearm_gap_ns": measure.worst(gaps, largest=False) * 1e9,
        "hits": float(len(hits)),
    }


def main():
    waves = stress.read_raw(Path(os.environ.get("SIGNOFF_DIR", ".")) / "recharge_hit.raw")
    for name, value in figures(waves).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
