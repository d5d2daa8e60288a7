"""Top bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

BITS = 8
LEAD = 5e-9


def logic(volts, rail, name):
    """A settled logic level: below 20% or above 80% of the rail."""
    if volts > 0.8 * rail:
        return 1
    if volts < 0.2 * rail:
        return 0
    raise MeasureError(f"{name} sits at {volts:.3g} V, between logic levels")


def figures(waves):
    rail = float(waves["vdd12"][-1])
    count = sum(logic(waves[f"count{bit}"][-1], rail, f"count{bit}") << bit for bit in range(BITS))
    time = waves["time"]
    tests = measure.crossings(time, waves["test"], rail / 2, "rise")
    if tests.size == 0:
        raise MeasureError("no TEST injection")

    # REF must have settled before the first injection
    measure.require_settled(time, waves["xdut.ref"], tests[0], "the first injection")
    pulses = measure.crossings(time, waves["pulse"], rail / 2, "rise")
    return {
        "counted": float(count),
        "done": float(logic(waves["done"][-1], rail, "done")),
        "passed": float(logic(waves["pass"][-1], rail, "pass")),
        "injections": float(tests.size),
        "pulses": float(pulses.size),
    }


def injection_stress(waves, found):
    """Rated device voltages from just before the first TEST injection to the end of the run."""
    rail = float(waves["vdd12"][-1])
    tests = measure.crossings(waves["time"], waves["test"], rail / 2, "rise")
    if tests.size == 0:
        raise MeasureError("no TEST injection")
    return stress.report(stress.device_stress(waves, found, start=float(tests[0]) - LEAD))


def main():
    waves, found = stress.load_run(Path(os.environ.get("SIGNOFF_DIR", ".")), "top.raw")
    for name, value in {**figures(waves), **injection_stress(waves, found)}.items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
