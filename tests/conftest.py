"""Shared test helpers"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


def write_raw(path, waves):
    """Write waveforms as an ngspice binary raw file, time first."""
    names = list(waves)
    points = len(waves[names[0]])
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_table(path, waves):
    """Write waveforms as an ngspice wrdata table with a header line."""
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
