"""Dead time as the sum of its stages"""

import math

from scipy.optimize import brentq

# SPAD bench model
SPAD_PF = 1.0
SPAD_SERIES_OHM = 1e3
BUILD_S = 1e3 * 91e-15

STAGES = ("crossing", "comparator", "qg_drive", "holdoff", "release", "recharge", "comparator_return", "return")


class StageError(Exception):
    """A stage that can't be computed from its parameters."""


def crossing_s(rest_v, distance_v, cathode_pf, series_ohm=SPAD_SERIES_OHM, build_s=BUILD_S):
    """Trigger to the threshold crossing: the avalanche current builds up and discharges the cathode.

    C dV/dt = -V/R (1 - exp(-t/tau)); for a drop small against V the cathode has fallen by
    V/(R C) (t - tau (1 - exp(-t/tau))).
    """
    if distance_v <= 0 or rest_v <= distance_v or cathode_pf <= 0:
        raise StageError(f"no crossing for a rest of {rest_v} V, distance {distance_v} V, {cathode_pf} pF")
    slew = rest_v / (series_ohm * cathode_pf * 1e-12)

    def fallen(time):
        return slew * (time - build_s * (1.0 - math.exp(-time / build_s))) - distance_v

    return brentq(fallen, 0.0, 100e-9, xtol=1e-15)


def ramp_s(volts, currents, capacitances):
    """Time for a node to ramp: the integral of C(V) dV / I(V) over the points given."""
    if len(volts) < 2 or not len(volts) == len(currents) == len(capacitances):
        raise StageError("a ramp needs matching voltage, current and capacitance lists of two points or more")
    for volt, current, capacitance in zip(volts, currents, capacitances):
        if not (current > 0 and capacitance > 0):
            raise StageError(f"no ramp current or capacitance at {volt:.3f} V")
    total = 0.0
    for index in range(1, len(volts)):
        current = 0.5 * (currents[index] + currents[index - 1])
        capacitance = 0.5 * (capacitances[index] + capacitances[index - 1])
        total += capacitance * abs(volts[index] - volts[index - 1]) / current
    return total


def holdoff_s(input_s, volts, currents, capacitances, output_s):
    """Hold-off: input inverters, the starved ramp down to the Schmitt trip, output inverters."""
    return input_s + ramp_s(volts, currents, capacitances) + output_s


def recharge_s(gate_s, cathode_pf, start_v, trip_v, stack_a):
    """RCH to the threshold: the gate shifter, then the stack's mean current charging the cathode."""
    if stack_a <= 0 or trip_v <= start_v:
        raise StageError(f"no recharge with {stack_a} A from {start_v} V to {trip_v} V")
    return gate_s + cathode_pf * 1e-12 * (trip_v - start_v) / stack_a


def total_s(stages):
    """Dead time: every stage in order, added."""
    missing = [name for name in STAGES if name not in stages]
    if missing:
        raise StageError(f"missing stages {', '.join(missing)}")
    negative = [name for name in STAGES if not stages[name] >= 0]
    if negative:
        raise StageError(f"stages {', '.join(negative)} are negative or not numbers")
    return sum(stages[name] for name in STAGES)


def cycle(stages, timeout_s):
    """Split of the cycle that the counting model reads, in ns."""
    detect = stages["crossing"] + stages["comparator"] + stages["qg_drive"]
    holdoff = stages["holdoff"] + stages["release"]
    recharge = stages["recharge"] + stages["comparator_return"] + stages["return"]
    return {"detect": detect * 1e9, "holdoff": holdoff * 1e9, "recharge": recharge * 1e9,
            "timeout": timeout_s * 1e9}
