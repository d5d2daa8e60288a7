"""Settle bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def figures(waves):
    """SENSE below and above its final value after the recharge, referred to the cathode."""
    time, cat, sense = waves["time"], waves["v(cat)"], waves["v(sense)"]
    rch, qg = waves["v(rch)"], waves["v(qg)"]
    # the release starts where QG leaves 95% of its high level
    released = measure.crossing(time, qg, 0.95 * measure.maximum(time, qg), "fall")
    rch_half = measure.maximum(time, rch) / 2
    started = measure.crossing(time, rch, rch_half, "rise", after=released)
    ended = measure.crossing(time, rch, rch_half, "fall", after=started)

    # REF must have settled before the quench releases; the QG edge itself
    # kicks REF through the cathode before RCH rises
    measure.require_settled(time, waves["v(ref)"], released, "the quench release")
    final_cat, final_sense = cat[-1], sense[-1]
    if final_cat < 1.0:
        raise MeasureError(f"CAT ends at {final_cat:.3g} V, not recharged")
    ratio = final_sense / final_cat
    if not 0.1 < ratio < 0.9:
        raise MeasureError(f"divider ratio {ratio:.3g} is not plausible")
    lowest = measure.minimum(time, sense, start=ended)
    highest = measure.maximum(time, sense, start=ended)
    return {
        "undershoot_mv": (final_sense - lowest) / ratio * 1e3,
        "overshoot_mv": (highest - final_sense) / ratio * 1e3,
        "ratio": ratio,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'settle.txt'}", flush=True)
    for name, value in figures(measure.load(folder / "settle.txt")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
