"""Model bench: block runs at the corner, the model, and the whole-circuit dead time"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import deadtime, spice, threshold  # noqa: E402

DIVIDER = ROOT / "build" / "xschem" / "cw_divider.spice"
CYCLE_TRIGGER_S = 600e-9


def corner():
    """Corner figures from signoff's environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrec": float(os.environ["SIGNOFF_VREC"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as error:
        raise spice.RunError(f"corner environment incomplete: {error}") from error


def resistor_values(folder, resistors):
    """Each distinct resistor at the corner, from a DC run of one device with 1 V across it."""
    sizes = sorted({(r.kind, r.width_um, r.length_um) for r in resistors})
    lines = []
    for index, (kind, width, length) in enumerate(sizes):
        lines += [f"xr{index} n{index} 0 0 {kind} w={width}u l={length}u",
                  f"v{index} n{index} 0 1"]
    lines += [".control", "op"]
    lines += [f"let r{index} = -1 / i(v{index})" for index in range(len(sizes))]
    lines += [f"print r{index}" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    figures = spice.run_text("resistors", folder, "\n".join(lines), [f"r{i}" for i in range(len(sizes))])
    by_size = {size: figures[f"r{index}"] for index, size in enumerate(sizes)}
    return [by_size[(r.kind, r.width_um, r.length_um)] for r in resistors]


def ramp_deck():
    """The hold-off ramp deck with one AC run for each level."""
    lines = []
    for step in range(36, 0, -1):
        level = step / 10
        lines += [f"alter vramp dc = {level:.1f}", "ac lin 1 50meg 50meg",
                  "let ramp_ff = abs(imag(i(vramp))) / (2 * pi * 50e6) * 1e15",
                  f"echo ramp_point {level:.1f} $&ramp_ff"]
    return (spice.DECKS / "holdoff_ramp.sp").read_text().replace("@levels@", "\n".join(lines))


def ramp_table(folder, vdd):
    """Ramp voltage, current, capacitance and the Schmitt trip from the hold-off runs."""
    path = Path(folder) / "holdoff_ramp.txt"
    if not path.is_file():
        raise spice.RunError("the hold-off sweep wrote no table")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise spice.RunError(f"garbled hold-off table: {error}") from error
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 10:
        raise spice.RunError("the hold-off table has too few rows or columns")
    keep = data[:, 1] <= vdd + 1e-6
    volts, currents, trip = data[keep, 1], data[keep, 3], data[keep, 5]

    # the falling Schmitt trip: first point of the downward sweep with HTRIP high
    switched = np.nonzero(trip > vdd / 2)[0]
    if switched.size == 0:
        raise spice.RunError("the hold-off Schmitt trigger never switched")
    last = int(switched[0])

    # capacitance along the ramp, interpolated onto the sweep's points
    points = []
    for line in (Path(folder) / "holdoff_ramp.log").read_text().splitlines():
        if line.startswith("ramp_point"):
            try:
                points.append([float(word) for word in line.split()[1:3]])
            except ValueError as error:
                raise spice.RunError(f"garbled ramp point: {line}") from error
    if len(points) < 10:
        raise spice.RunError(f"only {len(points)} ramp capacitance points")
    levels, farads = np.array(points).T
    order = np.argsort(levels)
    capacitances = np.interp(volts[: last + 1], levels[order], farads[order] * 1e-15)
    return volts[: last + 1], currents[: last + 1], capacitances, float(volts[last])


def model(folder, where):
    """Every stage of the dead time and the threshold from block runs at the corner."""
    cathode = spice.run("cathode", folder, ["cat_rest_v", "keeper_drop_mv", "ref_v", "ip_pf"])
    comparator = spice.run("comparator", folder, ["ib_sense_ua", "ib_ref_ua", "fall_ns", "rise_ns"])

    # threshold from the ladders, the base currents and the keeper
    resistors = threshold.read_resistors(DIVIDER.read_text(), "cw_divider")
    values = resistor_values(folder, resistors)
    sense = [(r, v) for r, v in zip(resistors, values) if r in threshold.ladder(resistors, "cat")]
    ref = [(r, v) for r, v in zip(resistors, values) if r in threshold.ladder(resistors, "ladder_top")]
    sense_devices, sense_values = zip(*sense)
    ref_devices, ref_values = zip(*ref)
    sense_ratio = threshold.ratio(sense_devices, sense_values, "cat", "sense")
    ref_ratio = threshold.ratio(ref_devices, ref_values, "ladder_top", "ref")
    replica_drop = where["vrec"] - cathode["ref_v"] / ref_ratio

    # At rest SENSE is 100 mV up and the sense array takes the whole tail. At
    # the trip the pair shares it, so each side draws half the total base current.
    base_at_trip = (comparator["ib_sense_ua"] + comparator["ib_ref_ua"]) / 2 * 1e-6
    level = threshold.cathode_threshold(
        vrec=where["vrec"],
        keeper_drop=cathode["keeper_drop_mv"] * 1e-3,
        replica_drop=replica_drop,
        sense_ratio=sense_ratio,
        ref_ratio=ref_ratio,
        base_sense=base_at_trip,
        base_ref=base_at_trip,
        sense_source=threshold.thevenin(sense_devices, sense_values, "cat", "sense"),
        ref_source=threshold.thevenin(ref_devices, ref_values, "ladder_top", "ref"),
        sense_ratio_sigma=threshold.ratio_sigma(sense_devices, sense_values, "cat", "sense"),
        ref_ratio_sigma=threshold.ratio_sigma(ref_devices, ref_values, "ladder_top", "ref"),
        npn_sigma=threshold.npn_sigma_v(where["temp"]),
    )

    # hold-off from its ramp current, node capacitance and edges
    spice.run_text("holdoff_ramp", folder, ramp_deck(), [])
    volts, currents, capacitances, trip_v = ramp_table(folder, where["vdd"])
    edges = spice.run("holdoff_edges", folder, ["input_ns", "output_ns", "whole_ns", "timeout_ns"],
                      params={"trip": trip_v})

    # recharge into the whole cathode: SPAD and IP load
    cathode_pf = deadtime.SPAD_PF + cathode["ip_pf"]
    recharge = spice.run("recharge", folder, ["gate_ns", "stack_ma", "reach_ns"],
                         params={"ccat": cathode_pf * 1e-12, "vth": level.trip_v})
    control = spice.run("control", folder, ["qg_ns", "holdoff_ns", "release_ns", "return_ns"])

    stages = {
        "crossing": deadtime.crossing_s(cathode["cat_rest_v"], level.distance_mv * 1e-3, cathode_pf),
        "comparator": comparator["fall_ns"] * 1e-9,
        "qg_drive": control["qg_ns"] * 1e-9,
        "holdoff": deadtime.holdoff_s(edges["input_ns"] * 1e-9, volts, currents, capacitances,
                                      edges["output_ns"] * 1e-9),
        "release": control["release_ns"] * 1e-9,
        "recharge": deadtime.recharge_s(recharge["gate_ns"] * 1e-9, cathode_pf, 0.0, level.trip_v,
                                        recharge["stack_ma"] * 1e-3),
        "comparator_return": comparator["rise_ns"] * 1e-9,
        "return": control["return_ns"] * 1e-9,
    }
    parameters = {
        "ip_pf": cathode["ip_pf"], "cathode_pf": cathode_pf, "rest_v": cathode["cat_rest_v"],
        "keeper_drop_mv": cathode["keeper_drop_mv"], "replica_drop_mv": replica_drop * 1e3,
        "sense_ratio": sense_ratio, "ref_ratio": ref_ratio,
        "base_sense_ua": comparator["ib_sense_ua"], "base_ref_ua": comparator["ib_ref_ua"],
        "ramp_ff_top": capacitances[0] * 1e15, "ramp_ff_trip": capacitances[-1] * 1e15,
        "ramp_trip_v": trip_v, "stack_ma": recharge["stack_ma"],
        "holdoff_block_ns": edges["whole_ns"], "holdoff_loop_ns": control["holdoff_ns"],
        "recharge_block_ns": recharge["gate_ns"] + recharge["reach_ns"],
    }
    return stages, level, parameters, edges["timeout_ns"] * 1e-9


def transistor_dead_s(folder):
    """Dead time of the whole circuit for one avalanche after REF has settled."""
    import quench_post
    import stress

    spice.run("cycle", folder, [], frontend=True)
    waves = stress.read_raw(folder / "cycle.raw")
    time = waves["time"]
    quench_post.measure.require_settled(time, waves["xdut.ref"], CYCLE_TRIGGER_S, "the avalanche")
    trigger = quench_post.measure.crossing(time, waves["trig"], 0.5, "rise")
    figures = quench_post.avalanche_figures(time, waves, trigger, float(time[-1]), False)
    return figures["dead_ns"] * 1e-9


def main():
    where = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    stages, level, parameters, timeout = model(folder, where)
    dead_model = deadtime.total_s(stages)
    dead_transistor = transistor_dead_s(folder)
    error_pct = (dead_model - dead_transistor) / dead_transistor * 100

    record = {
        "corner": where,
        "stages_ns": {name: stages[name] * 1e9 for name in deadtime.STAGES},
        "cycle_ns": deadtime.cycle(stages, timeout),
        "dead_model_ns": dead_model * 1e9,
        "dead_transistor_ns": dead_transistor * 1e9,
        "dead_error_pct": error_pct,
        "threshold": {"trip_v": level.trip_v, "distance_mv": level.distance_mv,
                      "offset_mv": level.offset_mv, "sigma_mv": level.sigma_mv},
        "parameters": parameters,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")

    # stages, then the figures that signoff judges
    for name in deadtime.STAGES:
        print(f"stage {name}: {stages[name] * 1e9:.3f} ns")
    for key, value in parameters.items():
        print(f"parameter {key}: {value:.5g}")
    print(f"dead_model_ns = {dead_model * 1e9:.4f}")
    print(f"dead_transistor_ns = {dead_transistor * 1e9:.4f}")
    print(f"threshold_offset_mv = {level.offset_mv:.3f}")
    print(f"threshold_sigma_mv = {level.sigma_mv:.3f}")
    print(f"dead_error_pct = {error_pct:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, deadtime.StageError, threshold.LadderError, OSError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
