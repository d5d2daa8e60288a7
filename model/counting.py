"""Counting model"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STAGES = ("detect", "holdoff", "recharge", "timeout")


class CycleError(Exception):
    """A cycle file that can't be read."""


def passive(rate, dead):
    """Count rate of a paralyzable counter."""
    rate = np.asarray(rate, dtype=float)
    return rate * np.exp(-rate * dead)


def active(rate, dead):
    """Count rate of a non-paralyzable counter."""
    rate = np.asarray(rate, dtype=float)
    return rate / (1.0 + rate * dead)


@dataclass(frozen=True)
class Cycle:
    detect: float
    holdoff: float
    recharge: float
    timeout: float

    def __post_init__(self):
        for name in STAGES:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise CycleError(f"{name} must be a positive time in seconds, not {value!r}")

    @property
    def dead(self):
        return self.detect + self.holdoff + self.recharge

    @classmethod
    def from_json(cls, path):
        """The cycle_ns entry of a model bench's JSON file."""
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CycleError(f"can't read a cycle from {path}: {error}") from error
        stages = data.get("cycle_ns") if isinstance(data, dict) else None
        if not isinstance(stages, dict):
            raise CycleError(f"{path} has no cycle_ns object")
        missing = [name for name in STAGES if name not in stages]
        if missing:
            raise CycleError(f"{path}: cycle_ns lacks {', '.join(missing)}")
        values = {}
        for name in STAGES:
            value = stages[name]
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise CycleError(f"{path}: cycle_ns.{name} is not a number: {value!r}")
            values[name] = value * 1e-9
        return cls(**values)


@dataclass
class Outcome:
    counts: int
    avalanches: int
    times: np.ndarray


def simulate(arrivals, cycle):
    """Event simulation of the front end's cycle for a list of photon arrival times."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or not np.all(np.isfinite(arrivals)):
        raise ValueError("arrivals must be a flat list of finite times")
    if np.any(np.diff(arrivals) < 0):
        raise ValueError("arrivals must be in time order")

    times = []
    avalanches = 0
    armed_at = -math.inf
    recharge_start = -math.inf
    for arrival in arrivals:
        # armed: a fresh detection
        if arrival >= armed_at:
            avalanches += 1
            set_at = arrival + cycle.detect
        # in the recharge: DETB stays low until the time-out sets QG again
        # A time-out shorter than the recharge has already passed for a late hit, which then counts at its own detection.
        elif arrival >= recharge_start:
            avalanches += 1
            set_at = max(recharge_start + cycle.timeout, arrival + cycle.detect)
        # blind from the avalanche to the recharge start
        else:
            continue

        times.append(set_at)
        recharge_start = set_at + cycle.holdoff
        armed_at = recharge_start + cycle.recharge

    return Outcome(counts=len(times), avalanches=avalanches, times=np.array(times))


def poisson_arrivals(rate, duration, seed):
    """Photon arrival times of a Poisson train in [0, duration)."""
    if rate <= 0 or duration <= 0:
        raise ValueError("rate and duration must be positive")
    generator = np.random.default_rng(seed)
    expected = rate * duration
    gaps = generator.exponential(1.0 / rate, size=int(expected + 10 * math.sqrt(expected) + 20))
    times = np.cumsum(gaps)
    while times[-1] < duration:
        more = generator.exponential(1.0 / rate, size=times.size)
        times = np.concatenate([times, times[-1] + np.cumsum(more)])
    return times[times < duration]


def sweep(cycle, rates, duration, seed):
    """Event-simulated count rate at each photon rate, each train drawn from its own seed.

    duration is one train length for every rate, or one for each rate."""
    rates = np.asarray(rates, dtype=float)
    durations = np.broadcast_to(np.asarray(duration, dtype=float), rates.shape)
    counted = []
    for index, (rate, length) in enumerate(zip(rates, durations)):
        arrivals = poisson_arrivals(rate, length, seed + index)
        counted.append(simulate(arrivals, cycle).counts / length)
    return np.array(counted)


def default_rates(cycle, points=25):
    return np.geomspace(1e6, 5.0 / cycle.dead, points)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count rate against photon rate")
    parser.add_argument("--cycle", required=True, help="JSON file with cycle_ns")
    parser.add_argument("--duration", type=float, default=1e-3, help="train length in s")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=25)
    arguments = parser.parse_args(argv)

    try:
        cycle = Cycle.from_json(arguments.cycle)
    except CycleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rates = default_rates(cycle, arguments.points)
    print(f"dead time {cycle.dead * 1e9:.2f} ns, trains of {arguments.duration:g} s from seed {arguments.seed}")
    print(f"{'photons/s':>12} {'passive/s':>12} {'active/s':>12} {'event sim/s':>12}")
    for rate, counted in zip(rates, sweep(cycle, rates, arguments.duration, arguments.seed)):
        print(f"{rate:12.4e} {passive(rate, cycle.dead):12.4e} {active(rate, cycle.dead):12.4e} {counted:12.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
