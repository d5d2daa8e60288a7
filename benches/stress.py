"""Device voltages over a transient"""

import re
from pathlib import Path

import numpy as np

from measure import MeasureError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
NPN_MODELS = ("npn13g2",)


def read_raw(path):
    """Read one real plot of an ngspice binary raw file into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} has no variable or point count") from error
    if count != len(names) or count < 2:
        raise MeasureError(f"{path} lists {len(names)} variables, header says {count}")
    size = count * points
    data = np.frombuffer(blob, dtype="<f8", count=size, offset=marker + len(b"Binary:\n")) if len(blob) >= marker + 8 + 8 * size else None
    if data is None:
        raise MeasureError(f"{path} is cut short")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    waves = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match[1] if match else name] = data[:, column]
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
            if len(nodes) < 2:
                continue
            model = nodes[-1].lower()
            terminals = [local(node.lower(), prefix, mapping) for node in nodes[:-1]]
            name = prefix + words[0].lower()
            if model in MOS_MODELS or model in NPN_MODELS:
                found.append((name, model, terminals))
            elif model in subckts:
                ports, inner = subckts[model]
                if len(ports) != len(terminals):
                    raise MeasureError(f"{name}: {len(terminals)} nodes for {len(ports)} ports of {model}")
                walk(inner, name + ".", dict(zip(ports, terminals)))

    walk(top, "", {})
    return found


def node(waves, name):
    if name in ("0", "gnd"):
        return 0.0
    if name not in waves:
        raise MeasureError(f"node {name} is not in the raw file")
    return waves[name]


def worst_stress(waves, found, start=None, stop=None):
    """Largest |VDS|, |VGS|, |VGD| of the MOS devices and largest VCE of the npns in the window."""
    time = waves["time"]
    keep = np.ones_like(time, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if not keep.any():
        raise MeasureError("no points in the stress window")
    mos = (0.0, "")
    npn = (-np.inf, "")
    count = {"mos": 0, "npn": 0}
    for name, model, terminals in found:
        volts = [np.broadcast_to(node(waves, terminal), time.shape)[keep] for terminal in terminals]
        if model in MOS_MODELS:
            drain, gate, source = volts[0], volts[1], volts[2]
            peak = max(np.max(np.abs(drain - source)), np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)))
            count["mos"] += 1
            if peak > mos[0]:
                mos = (float(peak), name)
        else:
            collector, emitter = volts[0], volts[2]
            peak = np.max(collector - emitter)
            count["npn"] += 1
            if peak > npn[0]:
                npn = (float(peak), name)
    return mos, npn, count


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
    return waves, devices(*read_netlist(texts))
