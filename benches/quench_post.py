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
REARM_HOLD = 1e-9
CASCODE_SOURCE = "xdut.xrecharge.rm"
VMID = "xdut.vmid"

# VMID approaches its level while counting geometrically, with about 0.83 of
# each step still to come a period later (25 ns against the ladder's 130 ns),
# so a last step of 2 mV leaves under 10 mV, which the cascode VDS follows.
VMID_STEP_MAX = 2e-3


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


def rearm_time(time, waves, after, until, half):
    """Start of the first re-armed state after `after`: ARM and DETB high, RCH low, held for REARM_HOLD."""
    conditions = [
        (waves["xdut.arm"], "rise"),
        (waves["xdut.detb"], "rise"),
        (waves["xdut.rch"], "fall"),
    ]
    state = np.ones_like(time, dtype=bool)
    for wave, edge in conditions:
        state &= wave > half if edge == "rise" else wave < half
    state &= time >= after
    index = 0
    while True:
        starts = np.nonzero(state[index:])[0]
        if starts.size == 0:
            raise MeasureError(f"not re-armed between {after * 1e9:.2f} and {until * 1e9:.2f} ns")
        start = index + int(starts[0])
        if time[start] > until:
            raise MeasureError(f"not re-armed between {after * 1e9:.2f} and {until * 1e9:.2f} ns")
        stops = np.nonzero(~state[start:])[0]
        stop = time[start + int(stops[0])] if stops.size else time[-1]
        if stop - time[start] >= REARM_HOLD:
            break
        index = start + int(stops[0])

    # interpolate the last of the three conditions to come true
    if start == 0:
        return float(time[0])
    moment = float(time[start - 1])
    for wave, edge in conditions:
        before_ok = wave[start - 1] > half if edge == "rise" else wave[start - 1] < half
        if not before_ok:
            moment = max(moment, measure.crossing(time[start - 1:start + 1], wave[start - 1:start + 1], half, edge))
    return moment


def threshold_distance_mv(time, waves, trigger, until):
    """CAT at the trigger less CAT where SENSE falls through REF, in mV."""
    difference = waves["xdut.sense"] - waves["xdut.ref"]
    trip = measure.crossing(time, difference, 0.0, "fall", after=trigger, before=until)
    cat = waves["cat"]
    return (measure.value_at(time, cat, trigger) - measure.value_at(time, cat, trip)) * 1e3


def avalanche_figures(time, waves, trigger, until, interrupted):
    """Reaction, fall, dead time, charge and QG sets of one avalanche; no dead time if a later hit cut its recharge."""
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
    sets = measure.crossings(time, waves["xdut.qg"], half, "rise")
    result = {
        "reaction_ns": (onset - crossing) * 1e9,
        "fall_ns": (low - high) * 1e9,
        "charge_pc": charge * 1e12,
        "qg_sets": float(np.count_nonzero((sets >= trigger) & (sets < until))),
    }
    if not interrupted:
        result["dead_ns"] = (rearm_time(time, waves, onset, until, half) - trigger) * 1e9
    return result


def ready_figures(time, waves, first):
    """REF settled before the first avalanche, and the time from power-up to ready."""
    ref = waves["xdut.ref"]
    measure.require_settled(time, ref, first, "the first avalanche")
    final = measure.value_at(time, ref, first)
    outside = np.nonzero((np.abs(ref - final) > measure.SETTLE_V) & (time < first))[0]
    settled = float(time[outside[-1] + 1]) if outside.size else float(time[0])

    # rails up: the later of VREC and VDD33 through 90% of its level at the first avalanche
    rails = [
        measure.crossing(time, waves[name], 0.9 * measure.value_at(time, waves[name], first), "rise")
        for name in ("vrec", "vdd33")
    ]
    powered = max(rails)
    half = measure.value_at(time, waves["vdd33"], first) / 2
    armed = rearm_time(time, waves, powered, first, half)
    return {
        "ref_settle_ns": (settled - powered) * 1e9,
        "ready_ns": (max(settled, armed) - powered) * 1e9,
    }


def cascode_vds_max_v(time, waves, start):
    """Largest |VDS| of the recharge cascode, between its source RM and CAT, from `start` on."""
    if CASCODE_SOURCE not in waves:
        raise MeasureError(f"node {CASCODE_SOURCE} is not in the raw file")
    return measure.maximum(time, np.abs(waves[CASCODE_SOURCE] - waves["cat"]), start)


def vmid_figures(time, waves, regular):
    """VMID at the RCH rise of each regular avalanche; fail unless the last two agree within VMID_STEP_MAX."""
    if VMID not in waves:
        raise MeasureError(f"node {VMID} is not in the raw file")
    bounds = regular[1:] + [float(time[-1])]
    levels = []
    for trigger, until in zip(regular, bounds):
        half = measure.value_at(time, waves["vdd33"], trigger) / 2
        rise = measure.crossing(time, waves["xdut.rch"], half, "rise", after=trigger, before=until)
        levels.append(measure.value_at(time, waves[VMID], rise))
    step = levels[-1] - levels[-2]
    if abs(step) > VMID_STEP_MAX:
        raise MeasureError(f"VMID still moves {step * 1e3:.2f} mV from one recharge to the next, not settled")
    return {"vmid_climb_mv": (levels[-1] - levels[0]) * 1e3, "vmid_step_mv": step * 1e3}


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
    result = {name: measure.worst(item[name] for item in each if name in item) for name in each[0] if name != "qg_sets"}
    result["qg_sets_most"] = measure.worst(item["qg_sets"] for item in each)
    result["qg_sets_least"] = measure.worst((item["qg_sets"] for item in each), largest=False)

    # one recharged level: CAT at rest on the keeper, and the threshold after a rest and while counting
    first = regular[0]
    result.update(ready_figures(time, waves, first))
    rest = measure.average(time, waves["vrec"] - waves["cat"], first - 10e-9, first - 1e-9)
    result["rest_drop_mv"] = rest * 1e3
    distances = [threshold_distance_mv(time, waves, trigger, end) for trigger, end in zip(regular, ends)]
    result["distance_rest_mv"] = distances[0]
    result["distance_count_low_mv"] = measure.worst(distances[1:], largest=False)
    result["distance_count_high_mv"] = measure.worst(distances[1:])

    # power over whole periods of the regular train
    period = regular[1] - regular[0]
    result["power_mw"] = power_mw(time, waves, regular[0], regular[0] + (len(regular) - 1) * period)

    # recharge cascode and its gate over the train
    result.update(vmid_figures(time, waves, regular))
    result["cascode_vds_max_v"] = cascode_vds_max_v(time, waves, regular[0] - 5e-9)

    # late hit: it must strike during the recharge, be quenched and end armed
    hit = late[0]
    half = measure.value_at(time, waves["vdd33"], hit) / 2
    if measure.value_at(time, waves["xdut.rch"], hit) < half:
        raise MeasureError(f"the late avalanche at {hit * 1e9:.2f} ns did not strike during a recharge")
    sets = measure.crossings(time, waves["xdut.qg"], half, "rise")
    result["late_quenches"] = float(np.count_nonzero(sets > hit))
    try:
        rearmed = rearm_time(time, waves, float(sets[sets > hit][-1]), float(time[-1]), half) if np.any(sets > hit) else None
    except MeasureError:
        rearmed = None
    recharged = waves["cat"][-1] > 0.9 * measure.value_at(time, waves["cat"], regular[0])
    result["late_rearmed"] = float(rearmed is not None and recharged)

    # device voltages while counting
    result.update(stress.report(stress.device_stress(waves, found, start=regular[0] - 5e-9)))
    return result


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "quench.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
