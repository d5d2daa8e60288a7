"""Flux bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FIRST_PHOTON = 1250e-9
REF_LEAD = 200e-9
BRIEF = 0.5e-9


def level(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def high_times(time, wave, half):
    """Length of each stretch that a wave spends above half, one still high at the end included."""
    high = wave > half
    edges = np.diff(high.astype(int))
    starts = list(time[1:][edges == 1])
    stops = list(time[1:][edges == -1])
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        stops.append(time[-1])
    return np.array([stop - start for start, stop in zip(starts, stops)])


def figures(waves, vdd, vdd12):
    time = waves["time"]
    names = ("v(trig)", "v(pulse)", "v(cat)", "v(xspad.latch)", "v(xdut.qg)", "v(xdut.rch)", "v(xdut.arm)", "v(xdut.detb)", "v(xdut.ref)")
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the waveform file")
    if time[-1] < FIRST_PHOTON + 1e-6:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the photon window does")

    # count edges over the whole run
    trig = measure.crossings(time, waves["v(trig)"], 0.5, "rise")
    pulses = measure.crossings(time, waves["v(pulse)"], vdd12 / 2, "rise")
    avalanches = measure.crossings(time, waves["v(xspad.latch)"], 0.5, "rise")
    found = {
        "trig_edges": trig.size,
        "pulses": pulses.size,
        "avalanches": avalanches.size,
        "early_pulses": int(np.sum(pulses < FIRST_PHOTON)),
        "early_avalanches": int(np.sum(avalanches < FIRST_PHOTON)),
    }

    # REF over the lead-in, as the count cycle benches check it
    lead = measure.window(time, FIRST_PHOTON - REF_LEAD, FIRST_PHOTON)
    ref = waves["v(xdut.ref)"][lead]
    found["ref_drift_mv"] = 1e3 * (ref.max() - ref.min())

    # avalanches that die at once, started with CAT at the SPAD model's 0.1 V limit
    photons = measure.window(time, FIRST_PHOTON)
    latch = high_times(time[photons], waves["v(xspad.latch)"][photons], 0.5)
    found["brief_avalanches"] = int(np.sum(latch < BRIEF))

    # state at the end, long after the last photon
    half = vdd / 2
    found["rearmed_end"] = int(waves["v(xdut.arm)"][-1] > half and waves["v(xdut.detb)"][-1] > half
                               and waves["v(xdut.rch)"][-1] < half and waves["v(xdut.qg)"][-1] < half)
    found["cat_end_v"] = waves["v(cat)"][-1]
    quench = high_times(time[photons], waves["v(xdut.qg)"][photons], half)
    found["qg_high_max_ns"] = 1e9 * quench.max() if quench.size else 0.0
    found["last_pulse_ns"] = 1e9 * pulses[-1] if pulses.size else 0.0
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"reading {folder / 'flux.txt'}", flush=True)
        waves = measure.load(folder / "flux.txt")
        found = figures(waves, level("vdd"), level("vdd12"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
