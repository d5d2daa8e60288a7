"""Block runs for the model"""

import math
import os
import re
import subprocess
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
SPICE = Path(__file__).resolve().parents[1] / "spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TIMEOUT_S = 3600
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class RunError(Exception):
    """A block run that failed or printed too little."""


def spiceinit(folder):
    """Write the run folder's .spiceinit: one thread and the kit's OSDI models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        model = kit / name
        if not model.is_file():
            raise RunError(f"no OSDI model {model}")
        lines.append(f"osdi {model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(name, header, netlist, params=None, frontend=False, body=None):
    """Title, corner header, cells, parameters and the deck body."""
    lines = [f"model {name} run", f".include {header}", f".include {netlist}"]
    if frontend:
        lines += [f".include {SPICE / 'cw_frontend.spice'}", f".include {BENCHES / 'spad.sp'}",
                  f".include {BENCHES / 'supplies.sp'}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.6g}")
    if body is None:
        body = (DECKS / f"{name}.sp").read_text()
    return "\n".join(lines) + "\n" + body


def parse(text, names):
    """The figures `names` from ngspice's output; each must appear exactly as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no {', '.join(missing)} in the output")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise RunError(f"{', '.join(bad)} is not a finite number")
    return {name: found[name] for name in names}


def run(name, folder, names, params=None, frontend=False, body=None):
    """Run deck `name` at the corner in `folder` and return its figures."""
    folder = Path(folder)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(name, header, netlist, params, frontend, body))
    print(f"running {deck.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name} ran longer than {TIMEOUT_S} s") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{name} ended with code {done.returncode}, see {name}.log")
    if re.search(r"^\s*Error", done.stdout + done.stderr, re.MULTILINE):
        raise RunError(f"{name} printed an error, see {name}.log")
    return parse(done.stdout, names)


def run_text(name, folder, body, names):
    """Run a deck body made here rather than one from decks/."""
    return run(name, folder, names, body=body)
