"""Datasheet plots from bench runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402
import stress  # noqa: E402


def quench_cycle(raw, out):
    """CAT, SENSE, QG, RCH and ARM around the first regular avalanche."""
    waves = stress.read_raw(raw)
    time = waves["time"]
    trigger = measure.crossing(time, waves["trig"], 0.5, "rise")
    keep = (time > trigger - 2e-9) & (time < trigger + 16e-9)
    shown = (time[keep] - trigger) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(shown, waves["cat"][keep], label="CAT")
    top.plot(shown, waves["xdut.sense"][keep], label="SENSE")
    top.set_ylabel("V")
    top.legend(loc="right")
    for name in ("qg", "rch", "arm", "detb"):
        bottom.plot(shown, waves[f"xdut.{name}"][keep], label=name.upper())
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after the avalanche trigger (ns)")
    bottom.legend(loc="right")
    figure.suptitle("One quench and recharge, schematic, tt (quench bench)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--quench", type=Path, required=True, help="quench.raw of a quench bench run")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    arguments = parser.parse_args()
    quench_cycle(arguments.quench, arguments.out / "quench_cycle.png")


if __name__ == "__main__":
    measure.run(main)
