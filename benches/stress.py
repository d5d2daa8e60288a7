"""Device voltages over a transient"""

import os
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

import measure
from measure import MeasureError

# terminal order that this module reads, checked against the kit's cards
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13g2": ("c", "b", "e", "bn"),
}

# Poly resistors sit on field oxide and cap_cmim between metals, so these
# kit devices have no junction or gate to rate. Any other model that is not
# a subcircuit of the netlist fails, so that no device goes unrated.
UNRATED_MODELS = ("rhigh", "rppd", "rsil", "cap_cmim", "cparasitic")

KIT_MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")

FIGURES = ("hv_max_v", "vce_max_v", "junction_max_v", "gate_bulk_max_v", "veb_max_v", "vcb_max_v")


def read_raw(path):
    """Read the one real plot of an ngspice binary raw file into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")

    # Load every trace in one pass. spicelib 1.6 reads the whole binary
    # section again for each trace it loads lazily, about 120 MB a trace
    # for the quench bench.
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        traces = {name.lower(): np.asarray(raw.get_wave(name)) for name in raw.get_trace_names()}
    except Exception as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error

    # checks that spicelib leaves to the caller
    if len(traces) < 2 or "time" not in traces:
        raise MeasureError(f"{path} holds {len(traces)} variables, not time and at least one more")
    if any(np.iscomplexobj(wave) for wave in traces.values()):
        raise MeasureError(f"{path} holds complex data")
    if len({wave.shape for wave in traces.values()}) != 1 or traces["time"].size < 2:
        raise MeasureError(f"{path} holds variables of unequal length or fewer than two points")
    if not all(np.all(np.isfinite(wave)) for wave in traces.values()):
        raise MeasureError(f"{path} holds a value that is not finite")
    waves = {}
    for name, wave in traces.items():
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match[1] if match else name] = wave
    return waves


def _cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            yield line


def read_netlist(texts):
    """Subcircuits (ports, instance lines) and the top-level instance lines."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in _cards(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = subckts[words[1].lower()] = (ports, [])
            elif head == ".ends":
                current = None
            elif head[0] == "x":
                (current[1] if current else top).append(words)
            elif head[0] in "mqdjz":
                raise MeasureError(f"{words[0]}: a semiconductor outside the kit's subcircuits cannot be rated")
    return subckts, top


def local(name, prefix, mapping):
    if name in ("0", "gnd") or name.endswith("!"):
        return "0" if name in ("0", "gnd") else name
    return mapping.get(name, prefix + name)


def devices(subckts, top):
    """Every kit MOS and npn in the hierarchy: (path, model, terminal node names)."""
    found = []

    def walk(lines, prefix, mapping):
        for words in lines:
            nodes = [word for word in words[1:] if "=" not in word]
            name = prefix + words[0].lower()
            if len(nodes) < 2:
                raise MeasureError(f"{name}: no nodes and model to read")
            model = nodes[-1].lower()
            terminals = [local(node.lower(), prefix, mapping) for node in nodes[:-1]]
            if model in TERMINALS:
                if len(terminals) != len(TERMINALS[model]):
                    raise MeasureError(f"{name}: {len(terminals)} terminals for the {len(TERMINALS[model])} of {model}")
                found.append((name, model, terminals))
            elif model in subckts:
                ports, inner = subckts[model]
                if len(ports) != len(terminals):
                    raise MeasureError(f"{name}: {len(terminals)} nodes for {len(ports)} ports of {model}")
                walk(inner, name + ".", dict(zip(ports, terminals)))
            elif model not in UNRATED_MODELS:
                raise MeasureError(f"{name}: {model} is neither a subcircuit nor a kit device with known terminals")

    walk(top, "", {})
    return found


def check_kit_cards(texts):
    """Fail unless every card of a rated device lists its terminals in the order read here."""
    seen = set()
    for text in texts:
        for line in _cards(text):
            words = line.lower().split()
            if words[0] != ".subckt" or len(words) < 2 or words[1] not in TERMINALS:
                continue
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            if ports != TERMINALS[words[1]]:
                raise MeasureError(f"the kit's {words[1]} has terminals {' '.join(ports)}, not {' '.join(TERMINALS[words[1]])}")
            seen.add(words[1])
    missing = sorted(set(TERMINALS) - seen)
    if missing:
        raise MeasureError(f"no model card for {', '.join(missing)}")


def kit_card_texts():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's model cards cannot be checked")
    folder = Path(root) / KIT_MODELS
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise MeasureError(f"no model cards in {folder}")
    return [path.read_text(errors="replace") for path in files]


def node(waves, name):
    if name in ("0", "gnd"):
        return 0.0
    if name not in waves:
        raise MeasureError(f"node {name} is not in the raw file")
    return waves[name]


def substrate(found):
    """The one node under every NMOS bulk and npn substrate terminal."""
    nodes = {terminals[3] for _, model, terminals in found if model in ("sg13_hv_nmos", "npn13g2")}
    if len(nodes) != 1:
        raise MeasureError(f"NMOS bulks and npn substrates sit on {len(nodes)} nodes ({', '.join(sorted(nodes))}), not one substrate")
    return nodes.pop()


def rated_voltages(model, volts, sub):
    """(figure, terminal pair, voltage) of one device, sub being the substrate."""
    if model == "npn13g2":
        collector, base, emitter, device_sub = volts
        return [
            ("vce_max_v", "collector to emitter", collector - emitter),
            ("veb_max_v", "emitter to base", emitter - base),
            ("vcb_max_v", "collector to base", collector - base),
            ("junction_max_v", "collector to substrate", collector - device_sub),
        ]
    drain, gate, source, well = volts
    result = [
        ("hv_max_v", "drain to source", np.abs(drain - source)),
        ("hv_max_v", "gate to source", np.abs(gate - source)),
        ("hv_max_v", "gate to drain", np.abs(gate - drain)),
    ]
    # The channel is accumulated when the gate sits below the bulk of an
    # NMOS or above the well of a PMOS; the other sign inverts it and is
    # covered by VGS and VGD.
    if model == "sg13_hv_nmos":
        return result + [
            ("junction_max_v", "drain to bulk", drain - well),
            ("junction_max_v", "source to bulk", source - well),
            ("gate_bulk_max_v", "bulk to gate, accumulated", well - gate),
        ]
    return result + [
        ("junction_max_v", "well to drain", well - drain),
        ("junction_max_v", "well to source", well - source),
        ("junction_max_v", "well to substrate", well - sub),
        ("gate_bulk_max_v", "gate to well, accumulated", gate - well),
    ]


def device_stress(waves, found, start=None, stop=None):
    """Worst of each rated voltage over the window: {figure: (volts, device, terminal pair, nodes)}.

    Junctions count their reverse bias and the npn its reverse VEB, so a
    forward-biased junction reads negative; a figure that never comes above
    0 V (no accumulated gate, say) reads 0.
    """
    counts = {"mos": 0, "npn": 0}
    for _, model, _ in found:
        counts["npn" if model == "npn13g2" else "mos"] += 1
    if counts["mos"] == 0 or counts["npn"] == 0:
        raise MeasureError(f"found {counts['mos']} MOS and {counts['npn']} npn devices")
    return worst_voltages(waves, found, substrate(found), start, stop)


def worst_voltages(waves, found, sub_node, start=None, stop=None):
    """Worst of each rated voltage of the listed devices over the window, sub_node being the substrate."""
    if not found:
        raise MeasureError("no device to rate")
    time = waves["time"]
    keep = measure.window(time, start, stop)
    sub = np.broadcast_to(node(waves, sub_node), time.shape)[keep]
    worst = {figure: (0.0, "", "", []) for figure in FIGURES}
    worst["vce_max_v"] = (-np.inf, "", "", [])
    for name, model, terminals in found:
        volts = [np.broadcast_to(node(waves, terminal), time.shape)[keep] for terminal in terminals]
        for figure, pair, wave in rated_voltages(model, volts, sub):
            peak = float(np.max(wave))
            if peak > worst[figure][0]:
                worst[figure] = (peak, name, pair, terminals)
    return worst


def report(worst):
    """Print the device that sets each figure and return the figures."""
    # Extracted devices have numbers for names, so their nodes are printed too.
    for figure, (volts, name, pair, nodes) in worst.items():
        where = f"{name} ({' '.join(nodes)}), {pair}" if name else "no device above 0 V"
        print(f"{figure} {volts:.4g} V: {where}", flush=True)
    return {figure: volts for figure, (volts, *_) in worst.items()}


def load_run(folder, raw_name):
    """The waveforms of a run folder and the kit devices of its netlist."""
    folder = Path(folder)
    print(f"reading {folder / raw_name}", flush=True)
    waves = read_raw(folder / raw_name)
    texts = []
    for name in ("cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise MeasureError(f"{name} missing in {folder}")
        texts.append((folder / name).read_text())
    check_kit_cards(kit_card_texts())
    return waves, devices(*read_netlist(texts))
