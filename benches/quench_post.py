"""Quench bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = ("xsupply.vsource_rec", "xsupply.vsource_33", "xsupply.vsource_12")
SOURCE_NODES = ("xsupply.rec_src", "xsupply.vdd33_src", "xsupply.vdd12_src")
LATE_GAP = 20e-9


def branch(waves, source):
    # ngspice names a source inside a subcircuit v.INSTANCE.NAME
    instance, _, leaf = source.rpartition(".")
    for name in (f"i(v.{instance}.{leaf})", f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"no current of {source} in the raw file")


def split_triggers(time, trig):
    """Regular avalanche triggers, and those that follow another within LATE_GAP."""
    edges = measure.crossings(time, trig, 0.5, "rise")
    if edges.size == 0:
        raise MeasureError("no avalanche trigger")
    regular, late = [], []
    for index, edge in enumerate(edges):
        (late if index and edge - edges[index - 1] < LATE_GAP else regular).append(float(edge))
    return regular, late


def avalanche_figures(time, waves, trigger, until, interrupted):
    """Reaction, fall, dead time and charge of one avalanche; no dead time if a later hit cut its recharge."""
    cat = waves["cat"]
    rest = measure.value_at(time, cat, trigger)
    if rest < 1.0:
        raise MeasureError(f"CAT is at {rest:.3g} V at the trigger at {trigger * 1e9:.2f} ns, not recharged")
    half = measure.value_at(time, waves["vdd33"], trigger) / 2
    crossing = measure.crossing(time, cat, rest - 0.1, "fall", after=trigger, before=until)
    onset = measure.crossing(time, waves["xdut.qg"], half, "rise", after=trigger, before=until)
    high = measure.crossing(time, cat, 0.9 * rest, "fall", after=trigger, before=until)
    low = measure.crossing(time, cat, 0.1 * rest, "fall", after=high, before=until)
    current = np.where(cat > 0, cat / 1e3 * waves["xspad.build"], 0.0)
    charge = measure.average(time, current, trigger, until) * (until - trigger)
    result = {
        "reaction_ns": (onset - crossing) * 1e9,
        "fall_ns": (low - high) * 1e9,
        "charge_pc": charge * 1e12,
    }
    if not interrupted:
        armed = measure.crossing(time, waves["xdut.arm"], half, "rise", after=onset, before=until)
        result["dead_ns"] = (armed - trigger) * 1e9
    return result


def power_mw(time, waves, start, stop):
    total = 0.0
    for source, node in zip(SOURCES, SOURCE_NODES):
        delivered = -branch(waves, source) * waves[node]
        total += measure.average(time, delivered, start, stop)
    return total * 1e3


def figures(waves, found):
    time = waves["time"]
    regular, late = split_triggers(time, waves["trig"])
    if len(regular) < 2:
        raise MeasureError("fewer than two regular avalanches")
    if len(late) != 1:
        raise MeasureError(f"expected one avalanche during a recharge, found {len(late)}")
    ends = [min(edge for edge in regular + late if edge > trigger) for trigger in regular[:-1]] + [late[0]]
    each = [avalanche_figures(time, waves, trigger, end, end in late) for trigger, end in zip(regular, ends)]
    result = {name: measure.worst(item[name] for item in each if name in item) for name in each[0]}

    # power over whole periods of the regular train
    period = regular[1] - regular[0]
    result["power_mw"] = power_mw(time, waves, regular[0], regular[0] + (len(regular) - 1) * period)

    # late hit: it must strike during the recharge, be quenched and end armed
    hit = late[0]
    half = measure.value_at(time, waves["vdd33"], hit) / 2
    if measure.value_at(time, waves["xdut.rch"], hit) < half:
        raise MeasureError(f"the late avalanche at {hit * 1e9:.2f} ns did not strike during a recharge")
    sets = measure.crossings(time, waves["xdut.qg"], half, "rise")
    result["late_quenches"] = float(np.count_nonzero(sets > hit))
    result["late_rearmed"] = float(waves["xdut.arm"][-1] > half and waves["cat"][-1] > 0.9 * measure.value_at(time, waves["cat"], regular[0]))

    # device voltages while counting
    mos, npn, count = stress.worst_stress(waves, found, start=regular[0] - 5e-9)
    if count["mos"] == 0 or count["npn"] == 0:
        raise MeasureError(f"found {count['mos']} MOS and {count['npn']} npn devices")
    result["vce_max_v"] = npn[0]
    result["hv_max_v"] = mos[0]
    print(f"largest npn VCE in {npn[1]}, largest hv MOS voltage in {mos[1]}", flush=True)
    return result


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "quench.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
